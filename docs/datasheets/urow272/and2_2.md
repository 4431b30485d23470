# urow272__and2_2

![layout](img/and2_2.svg) ![symbol](img/and2_2.sym.svg)

Size 3.22 x 2.72 um (7 sites of urow272_site), area 8.7584 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 3.21 |
| B | input | signal | 3.19 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| X | output | signal |  |

## Function

- X = (A&B)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | X | A | - | positive | 2 | 76.5 | 77.0 | 10.18 | 19.84 |
| tt_025C_1v80 | X | A | - | positive | 10 | 103.4 | 95.7 | 10.55 | 20.40 |
| tt_025C_1v80 | X | A | - | positive | 40 | 188.8 | 143.6 | 12.15 | 20.96 |
| tt_025C_1v80 | X | B | - | positive | 2 | 78.8 | 83.8 | 10.50 | 22.58 |
| tt_025C_1v80 | X | B | - | positive | 10 | 105.7 | 103.0 | 10.77 | 23.10 |
| tt_025C_1v80 | X | B | - | positive | 40 | 191.1 | 151.3 | 12.14 | 23.66 |
| ss_100C_1v60 | X | A | - | positive | 2 | 116.6 | 105.9 | 8.48 | 15.89 |
| ss_100C_1v60 | X | A | - | positive | 10 | 154.0 | 132.4 | 8.97 | 16.41 |
| ss_100C_1v60 | X | A | - | positive | 40 | 265.2 | 202.8 | 9.01 | 16.90 |
| ss_100C_1v60 | X | B | - | positive | 2 | 122.2 | 115.0 | 8.68 | 18.05 |
| ss_100C_1v60 | X | B | - | positive | 10 | 159.6 | 141.9 | 9.10 | 18.54 |
| ss_100C_1v60 | X | B | - | positive | 40 | 270.7 | 212.9 | 8.96 | 19.05 |
| ff_n40C_1v95 | X | A | - | positive | 2 | 56.6 | 63.4 | 11.31 | 23.21 |
| ff_n40C_1v95 | X | A | - | positive | 10 | 79.3 | 78.2 | 11.67 | 23.65 |
| ff_n40C_1v95 | X | A | - | positive | 40 | 156.3 | 114.7 | 11.72 | 24.18 |
| ff_n40C_1v95 | X | B | - | positive | 2 | 57.1 | 68.9 | 11.09 | 26.51 |
| ff_n40C_1v95 | X | B | - | positive | 10 | 79.9 | 84.4 | 11.93 | 26.77 |
| ff_n40C_1v95 | X | B | - | positive | 40 | 157.0 | 121.5 | 12.19 | 27.31 |
| tt_100C_1v80 | X | A | - | positive | 2 | 80.2 | 74.4 | 11.29 | 21.34 |
| tt_100C_1v80 | X | A | - | positive | 10 | 106.9 | 94.0 | 11.41 | 21.62 |
| tt_100C_1v80 | X | A | - | positive | 40 | 187.3 | 146.2 | 11.32 | 22.08 |
| tt_100C_1v80 | X | B | - | positive | 2 | 82.8 | 80.7 | 11.69 | 24.30 |
| tt_100C_1v80 | X | B | - | positive | 10 | 109.5 | 100.7 | 11.66 | 24.50 |
| tt_100C_1v80 | X | B | - | positive | 40 | 190.1 | 153.4 | 11.70 | 24.92 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.0945 |
| ss_100C_1v60 | 5.7316 |
| ff_n40C_1v95 | 0.3245 |
| tt_100C_1v80 | 41.7015 |

## Devices (schematic netlist)

```
.subckt urow272__and2_2 A B VGND VNB VPB VPWR X
XMN0_0 nx A s0m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_1 s0m1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMP0_0 VPWR A nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_1 VPWR B nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMN1 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.3 nf=1 m=1
XMP1 VPWR nx X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
