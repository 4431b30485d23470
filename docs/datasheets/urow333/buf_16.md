# urow333__buf_16

![layout](img/buf_16.svg) ![symbol](img/buf_16.sym.svg)

Size 11.04 x 3.33 um (23 sites of urow333_site), area 36.7632 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 24.74 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| X | output | signal |  |

## Function

- X = (A)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded).

| corner | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 2 | 53.9 | 63.9 | 77.84 | 173.66 |
| tt_025C_1v80 | 10 | 56.7 | 66.2 | 79.28 | 174.05 |
| tt_025C_1v80 | 40 | 66.4 | 73.7 | 82.92 | 175.05 |
| ss_100C_1v60 | 2 | 74.5 | 85.4 | 66.04 | 136.70 |
| ss_100C_1v60 | 10 | 78.3 | 88.6 | 67.07 | 137.57 |
| ss_100C_1v60 | 40 | 91.5 | 98.7 | 68.02 | 137.62 |
| ff_n40C_1v95 | 2 | 42.1 | 53.1 | 89.58 | 216.52 |
| ff_n40C_1v95 | 10 | 44.4 | 54.9 | 90.14 | 213.89 |
| ff_n40C_1v95 | 40 | 52.6 | 61.0 | 92.22 | 213.23 |
| tt_100C_1v80 | 2 | 55.9 | 61.6 | 88.02 | 196.28 |
| tt_100C_1v80 | 10 | 58.7 | 63.9 | 87.27 | 194.28 |
| tt_100C_1v80 | 40 | 68.4 | 71.7 | 89.59 | 194.49 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 6.5033 |
| ss_100C_1v60 | 33.2694 |
| ff_n40C_1v95 | 1.7981 |
| tt_100C_1v80 | 272.0958 |

## Devices (schematic netlist)

```
.subckt urow333__buf_16 A VGND VNB VPB VPWR X
XMP0 VPWR A n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=8.75 nf=1 m=1
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.875 nf=1 m=1
XMP1 VPWR n1 X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=1 m=1
XMN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=15.6 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
