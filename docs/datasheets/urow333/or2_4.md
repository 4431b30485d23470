# urow333__or2_4

![layout](img/or2_4.svg) ![symbol](img/or2_4.sym.svg)

Size 4.32 x 3.33 um (9 sites of urow333_site), area 14.3856 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 8.19 |
| B | input | signal | 8.25 |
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
| tt_025C_1v80 | X | A | - | positive | 2 | 50.2 | 109.8 | 17.47 | 52.07 |
| tt_025C_1v80 | X | A | - | positive | 10 | 63.1 | 122.2 | 18.95 | 52.41 |
| tt_025C_1v80 | X | A | - | positive | 40 | 108.5 | 152.8 | 20.83 | 52.21 |
| tt_025C_1v80 | X | B | - | positive | 2 | 46.4 | 94.7 | 13.97 | 47.75 |
| tt_025C_1v80 | X | B | - | positive | 10 | 59.1 | 107.0 | 15.52 | 46.93 |
| tt_025C_1v80 | X | B | - | positive | 40 | 104.5 | 137.6 | 17.41 | 46.51 |
| ss_100C_1v60 | X | A | - | positive | 2 | 69.9 | 154.9 | 16.07 | 41.62 |
| ss_100C_1v60 | X | A | - | positive | 10 | 87.0 | 172.0 | 16.72 | 41.48 |
| ss_100C_1v60 | X | A | - | positive | 40 | 145.3 | 214.8 | 17.92 | 43.44 |
| ss_100C_1v60 | X | B | - | positive | 2 | 64.3 | 134.5 | 12.58 | 37.18 |
| ss_100C_1v60 | X | B | - | positive | 10 | 81.1 | 151.6 | 13.68 | 37.21 |
| ss_100C_1v60 | X | B | - | positive | 40 | 139.1 | 194.4 | 14.71 | 38.55 |
| ff_n40C_1v95 | X | A | - | positive | 2 | 38.7 | 86.9 | 19.30 | 61.67 |
| ff_n40C_1v95 | X | A | - | positive | 10 | 49.9 | 96.5 | 21.92 | 61.01 |
| ff_n40C_1v95 | X | A | - | positive | 40 | 90.4 | 120.3 | 22.03 | 59.77 |
| ff_n40C_1v95 | X | B | - | positive | 2 | 35.6 | 74.3 | 15.48 | 57.06 |
| ff_n40C_1v95 | X | B | - | positive | 10 | 46.8 | 84.0 | 18.87 | 55.09 |
| ff_n40C_1v95 | X | B | - | positive | 40 | 87.2 | 107.8 | 18.75 | 53.65 |
| tt_100C_1v80 | X | A | - | positive | 2 | 52.3 | 105.4 | 21.03 | 56.02 |
| tt_100C_1v80 | X | A | - | positive | 10 | 64.7 | 118.0 | 20.69 | 55.70 |
| tt_100C_1v80 | X | A | - | positive | 40 | 107.4 | 150.4 | 23.89 | 56.39 |
| tt_100C_1v80 | X | B | - | positive | 2 | 47.7 | 90.7 | 16.38 | 50.40 |
| tt_100C_1v80 | X | B | - | positive | 10 | 59.9 | 103.2 | 16.60 | 49.71 |
| tt_100C_1v80 | X | B | - | positive | 40 | 102.4 | 135.6 | 19.35 | 50.31 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.9513 |
| ss_100C_1v60 | 4.7552 |
| ff_n40C_1v95 | 0.3555 |
| tt_100C_1v80 | 37.1483 |

## Devices (schematic netlist)

```
.subckt urow333__or2_4 A B VGND VNB VPB VPWR X
XMN0_0 nx A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.95 nf=1 m=1
XMN0_1 nx B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.95 nf=1 m=1
XMP0_0 s0n1 B nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 m=1
XMP0_1 VPWR A s0n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 m=1
XMN1 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.925 nf=1 m=1
XMP1 VPWR nx X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=3.75 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
