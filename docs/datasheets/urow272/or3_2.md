# urow272__or3_2

![layout](img/or3_2.svg) ![symbol](img/or3_2.sym.svg)

Size 3.68 x 2.72 um (8 sites of urow272_site), area 10.0096 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 3.08 |
| B | input | signal | 3.07 |
| C | input | signal | 3.09 |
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
| tt_025C_1v80 | X | A | - | positive | 2 | 67.7 | 206.7 | 12.68 | 28.47 |
| tt_025C_1v80 | X | A | - | positive | 10 | 92.7 | 237.1 | 12.90 | 27.51 |
| tt_025C_1v80 | X | A | - | positive | 40 | 177.5 | 308.5 | 13.61 | 27.64 |
| tt_025C_1v80 | X | B | - | positive | 2 | 65.8 | 195.5 | 11.51 | 26.49 |
| tt_025C_1v80 | X | B | - | positive | 10 | 90.1 | 225.9 | 11.90 | 25.53 |
| tt_025C_1v80 | X | B | - | positive | 40 | 174.3 | 297.3 | 12.62 | 25.65 |
| tt_025C_1v80 | X | C | - | positive | 2 | 61.0 | 167.9 | 9.76 | 24.45 |
| tt_025C_1v80 | X | C | - | positive | 10 | 85.2 | 198.3 | 10.08 | 23.50 |
| tt_025C_1v80 | X | C | - | positive | 40 | 169.2 | 269.6 | 10.84 | 23.59 |
| ss_100C_1v60 | X | A | - | positive | 2 | 98.0 | 302.6 | 10.58 | 22.21 |
| ss_100C_1v60 | X | A | - | positive | 10 | 131.7 | 346.7 | 10.96 | 22.06 |
| ss_100C_1v60 | X | A | - | positive | 40 | 241.1 | 450.1 | 11.46 | 22.46 |
| ss_100C_1v60 | X | B | - | positive | 2 | 94.6 | 287.1 | 9.61 | 20.57 |
| ss_100C_1v60 | X | B | - | positive | 10 | 127.3 | 331.2 | 10.02 | 20.40 |
| ss_100C_1v60 | X | B | - | positive | 40 | 235.4 | 434.5 | 10.53 | 20.80 |
| ss_100C_1v60 | X | C | - | positive | 2 | 87.0 | 248.8 | 7.96 | 18.91 |
| ss_100C_1v60 | X | C | - | positive | 10 | 119.3 | 293.0 | 8.45 | 18.75 |
| ss_100C_1v60 | X | C | - | positive | 40 | 227.0 | 396.2 | 8.96 | 19.13 |
| ff_n40C_1v95 | X | A | - | positive | 2 | 51.9 | 158.8 | 13.49 | 35.02 |
| ff_n40C_1v95 | X | A | - | positive | 10 | 73.5 | 181.9 | 14.70 | 32.25 |
| ff_n40C_1v95 | X | A | - | positive | 40 | 150.3 | 236.1 | 15.46 | 31.92 |
| ff_n40C_1v95 | X | B | - | positive | 2 | 50.6 | 149.8 | 12.40 | 32.80 |
| ff_n40C_1v95 | X | B | - | positive | 10 | 71.9 | 172.8 | 13.63 | 30.11 |
| ff_n40C_1v95 | X | B | - | positive | 40 | 148.3 | 227.0 | 14.52 | 29.71 |
| ff_n40C_1v95 | X | C | - | positive | 2 | 47.2 | 127.6 | 10.18 | 30.53 |
| ff_n40C_1v95 | X | C | - | positive | 10 | 68.4 | 150.6 | 11.80 | 27.87 |
| ff_n40C_1v95 | X | C | - | positive | 40 | 144.9 | 204.8 | 12.59 | 27.42 |
| tt_100C_1v80 | X | A | - | positive | 2 | 70.8 | 198.4 | 13.53 | 33.05 |
| tt_100C_1v80 | X | A | - | positive | 10 | 95.1 | 228.8 | 13.80 | 31.19 |
| tt_100C_1v80 | X | A | - | positive | 40 | 174.4 | 303.5 | 14.40 | 30.06 |
| tt_100C_1v80 | X | B | - | positive | 2 | 68.5 | 186.7 | 12.19 | 30.78 |
| tt_100C_1v80 | X | B | - | positive | 10 | 92.1 | 217.2 | 12.53 | 28.91 |
| tt_100C_1v80 | X | B | - | positive | 40 | 170.5 | 291.9 | 13.16 | 27.78 |
| tt_100C_1v80 | X | C | - | positive | 2 | 62.8 | 159.6 | 10.09 | 28.50 |
| tt_100C_1v80 | X | C | - | positive | 10 | 86.1 | 190.1 | 10.56 | 26.62 |
| tt_100C_1v80 | X | C | - | positive | 40 | 164.2 | 264.7 | 11.25 | 25.47 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.3505 |
| ss_100C_1v60 | 1.6966 |
| ff_n40C_1v95 | 0.1717 |
| tt_100C_1v80 | 11.3804 |

## Devices (schematic netlist)

```
.subckt urow272__or3_2 A B C VGND VNB VPB VPWR X
XMN0_0 nx A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_1 nx B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_2 nx C VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMP0_0 s0n1 C nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_1 s0n2 B s0n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_2 VPWR A s0n2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMN1 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.3 nf=1 m=1
XMP1 VPWR nx X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
