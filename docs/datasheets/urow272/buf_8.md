# urow272__buf_8

![layout](img/buf_8.svg) ![symbol](img/buf_8.sym.svg)

Size 7.82 x 2.72 um (17 sites of urow272_site), area 21.2704 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 15.84 |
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
| tt_025C_1v80 | 2 | 49.0 | 51.7 | 20.56 | 69.80 |
| tt_025C_1v80 | 10 | 55.7 | 56.8 | 18.52 | 80.87 |
| tt_025C_1v80 | 40 | 77.7 | 70.5 | 17.44 | 82.55 |
| ss_100C_1v60 | 2 | 69.3 | 68.7 | 15.42 | 63.32 |
| ss_100C_1v60 | 10 | 78.4 | 75.8 | 16.70 | 68.13 |
| ss_100C_1v60 | 40 | 107.2 | 95.7 | 21.03 | 67.24 |
| ff_n40C_1v95 | 2 | 37.7 | 43.4 | 18.19 | 91.24 |
| ff_n40C_1v95 | 10 | 43.4 | 47.5 | 19.00 | 93.46 |
| ff_n40C_1v95 | 40 | 63.1 | 58.2 | 21.52 | 98.92 |
| tt_100C_1v80 | 2 | 50.6 | 49.7 | 22.33 | 85.60 |
| tt_100C_1v80 | 10 | 57.2 | 55.1 | 20.39 | 87.23 |
| tt_100C_1v80 | 40 | 78.0 | 70.0 | 23.72 | 88.44 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 3.6943 |
| ss_100C_1v60 | 19.9854 |
| ff_n40C_1v95 | 0.9673 |
| tt_100C_1v80 | 146.1300 |

## Devices (schematic netlist)

```
.subckt urow272__buf_8 A VGND VNB VPB VPWR X
XMP0 xb A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=6.0 nf=1 m=1
XMN0 xb A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.6 nf=1 m=1
XMP1 X xb VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=8.0 nf=1 m=1
XMN1 X xb VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.2 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
