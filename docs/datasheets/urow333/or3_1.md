# urow333__or3_1

![layout](img/or3_1.svg) ![symbol](img/or3_1.sym.svg)

Size 3.36 x 3.33 um (7 sites of urow333_site), area 11.1888 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 4.16 |
| B | input | signal | 4.09 |
| C | input | signal | 4.14 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| X | output | signal |  |

## Function

- X = (A) | (B) | (C)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | X | A | - | positive | 2 | 60.4 | 171.8 | 9.48 | 28.58 |
| tt_025C_1v80 | X | A | - | positive | 10 | 97.6 | 204.3 | 11.07 | 29.19 |
| tt_025C_1v80 | X | A | - | positive | 40 | 230.5 | 279.4 | 10.51 | 28.85 |
| tt_025C_1v80 | X | B | - | positive | 2 | 59.0 | 160.9 | 8.17 | 26.10 |
| tt_025C_1v80 | X | B | - | positive | 10 | 95.6 | 193.4 | 9.58 | 26.70 |
| tt_025C_1v80 | X | B | - | positive | 40 | 228.1 | 268.4 | 9.15 | 26.38 |
| tt_025C_1v80 | X | C | - | positive | 2 | 54.9 | 132.2 | 5.65 | 23.55 |
| tt_025C_1v80 | X | C | - | positive | 10 | 91.4 | 164.7 | 6.90 | 24.00 |
| tt_025C_1v80 | X | C | - | positive | 40 | 223.8 | 239.7 | 6.62 | 23.81 |
| ss_100C_1v60 | X | A | - | positive | 2 | 84.6 | 250.5 | 8.44 | 23.16 |
| ss_100C_1v60 | X | A | - | positive | 10 | 132.7 | 296.5 | 8.80 | 23.37 |
| ss_100C_1v60 | X | A | - | positive | 40 | 302.8 | 403.5 | 9.16 | 23.68 |
| ss_100C_1v60 | X | B | - | positive | 2 | 82.4 | 235.3 | 7.21 | 21.10 |
| ss_100C_1v60 | X | B | - | positive | 10 | 129.5 | 281.3 | 7.58 | 21.32 |
| ss_100C_1v60 | X | B | - | positive | 40 | 298.7 | 388.2 | 7.88 | 21.63 |
| ss_100C_1v60 | X | C | - | positive | 2 | 76.4 | 195.6 | 4.98 | 19.02 |
| ss_100C_1v60 | X | C | - | positive | 10 | 123.1 | 241.5 | 5.39 | 19.23 |
| ss_100C_1v60 | X | C | - | positive | 40 | 292.0 | 348.4 | 5.63 | 19.52 |
| ff_n40C_1v95 | X | A | - | positive | 2 | 46.9 | 130.8 | 9.76 | 33.05 |
| ff_n40C_1v95 | X | A | - | positive | 10 | 79.7 | 155.6 | 10.25 | 32.56 |
| ff_n40C_1v95 | X | A | - | positive | 40 | 198.7 | 212.8 | 11.00 | 32.73 |
| ff_n40C_1v95 | X | B | - | positive | 2 | 45.8 | 122.0 | 8.58 | 30.29 |
| ff_n40C_1v95 | X | B | - | positive | 10 | 78.3 | 146.8 | 9.11 | 29.79 |
| ff_n40C_1v95 | X | B | - | positive | 40 | 197.2 | 204.0 | 9.76 | 29.95 |
| ff_n40C_1v95 | X | C | - | positive | 2 | 42.7 | 99.6 | 6.02 | 27.50 |
| ff_n40C_1v95 | X | C | - | positive | 10 | 75.1 | 124.4 | 6.62 | 27.00 |
| ff_n40C_1v95 | X | C | - | positive | 40 | 193.9 | 181.5 | 7.21 | 27.14 |
| tt_100C_1v80 | X | A | - | positive | 2 | 62.3 | 165.6 | 10.41 | 31.22 |
| tt_100C_1v80 | X | A | - | positive | 10 | 97.6 | 199.3 | 10.81 | 31.15 |
| tt_100C_1v80 | X | A | - | positive | 40 | 222.3 | 280.0 | 11.35 | 30.32 |
| tt_100C_1v80 | X | B | - | positive | 2 | 60.8 | 154.1 | 8.82 | 28.38 |
| tt_100C_1v80 | X | B | - | positive | 10 | 95.3 | 187.7 | 9.25 | 28.06 |
| tt_100C_1v80 | X | B | - | positive | 40 | 219.5 | 268.5 | 9.72 | 27.60 |
| tt_100C_1v80 | X | C | - | positive | 2 | 55.9 | 126.1 | 6.08 | 25.55 |
| tt_100C_1v80 | X | C | - | positive | 10 | 90.3 | 159.7 | 6.60 | 25.30 |
| tt_100C_1v80 | X | C | - | positive | 40 | 214.2 | 240.4 | 7.00 | 24.80 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.2782 |
| ss_100C_1v60 | 1.3322 |
| ff_n40C_1v95 | 0.1384 |
| tt_100C_1v80 | 9.7846 |

## Devices (schematic netlist)

```
.subckt urow333__or3_1 A B C VGND VNB VPB VPWR X
XMN0_0 nx A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_1 nx B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_2 nx C VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMP0_0 s0n1 C nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_1 s0n2 B s0n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_2 VPWR A s0n2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMN1 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMP1 VPWR nx X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
