# urow333__or2_2

![layout](img/or2_2.svg) ![symbol](img/or2_2.sym.svg)

Size 3.36 x 3.33 um (7 sites of urow333_site), area 11.1888 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 4.13 |
| B | input | signal | 4.12 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| X | output | signal |  |

## Function

- X = (A) | (B)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | X | A | - | positive | 2 | 58.2 | 133.2 | 13.57 | 33.26 |
| tt_025C_1v80 | X | A | - | positive | 10 | 77.4 | 152.2 | 14.02 | 32.50 |
| tt_025C_1v80 | X | A | - | positive | 40 | 144.7 | 197.3 | 14.85 | 33.03 |
| tt_025C_1v80 | X | B | - | positive | 2 | 54.4 | 119.4 | 12.48 | 30.39 |
| tt_025C_1v80 | X | B | - | positive | 10 | 73.5 | 138.5 | 12.76 | 29.71 |
| tt_025C_1v80 | X | B | - | positive | 40 | 140.7 | 183.5 | 13.47 | 30.24 |
| ss_100C_1v60 | X | A | - | positive | 2 | 81.4 | 190.1 | 11.48 | 25.69 |
| ss_100C_1v60 | X | A | - | positive | 10 | 106.8 | 216.5 | 11.99 | 26.22 |
| ss_100C_1v60 | X | A | - | positive | 40 | 193.3 | 279.5 | 13.92 | 26.86 |
| ss_100C_1v60 | X | B | - | positive | 2 | 75.6 | 171.4 | 10.16 | 23.48 |
| ss_100C_1v60 | X | B | - | positive | 10 | 100.8 | 197.8 | 10.60 | 23.98 |
| ss_100C_1v60 | X | B | - | positive | 40 | 187.0 | 260.8 | 12.53 | 24.62 |
| ff_n40C_1v95 | X | A | - | positive | 2 | 45.1 | 104.2 | 14.86 | 39.60 |
| ff_n40C_1v95 | X | A | - | positive | 10 | 61.7 | 119.0 | 14.79 | 38.18 |
| ff_n40C_1v95 | X | A | - | positive | 40 | 121.7 | 154.1 | 17.11 | 37.02 |
| ff_n40C_1v95 | X | B | - | positive | 2 | 42.2 | 93.0 | 14.53 | 36.67 |
| ff_n40C_1v95 | X | B | - | positive | 10 | 58.8 | 107.8 | 13.48 | 35.34 |
| ff_n40C_1v95 | X | B | - | positive | 40 | 118.9 | 142.9 | 16.01 | 34.32 |
| tt_100C_1v80 | X | A | - | positive | 2 | 60.6 | 127.5 | 14.52 | 36.84 |
| tt_100C_1v80 | X | A | - | positive | 10 | 79.1 | 146.7 | 14.80 | 35.12 |
| tt_100C_1v80 | X | A | - | positive | 40 | 142.5 | 194.3 | 15.77 | 34.32 |
| tt_100C_1v80 | X | B | - | positive | 2 | 56.0 | 114.3 | 12.99 | 33.91 |
| tt_100C_1v80 | X | B | - | positive | 10 | 74.5 | 133.5 | 13.34 | 32.29 |
| tt_100C_1v80 | X | B | - | positive | 40 | 137.5 | 181.1 | 14.40 | 31.71 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.5603 |
| ss_100C_1v60 | 2.7605 |
| ff_n40C_1v95 | 0.2121 |
| tt_100C_1v80 | 21.6022 |

## Devices (schematic netlist)

```
.subckt urow333__or2_2 A B VGND VNB VPB VPWR X
XMN0_0 nx A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_1 nx B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMP0_0 s0n1 B nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_1 VPWR A s0n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMN1 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.95 nf=1 m=1
XMP1 VPWR nx X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
