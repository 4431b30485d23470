# urow272__buf_8

![layout](img/buf_8.svg) ![symbol](img/buf_8.sym.svg)

Size 6.44 x 2.72 um (14 sites of urow272_site), area 17.5168 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 7.15 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| X | output | signal |  |

## Function

- X = (A)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (pJ, the net's own C V^2/2 excluded).

| corner | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 2 | 54.5 | 71.4 | 46.58 | 59.37 |
| tt_025C_1v80 | 10 | 60.6 | 77.5 | 59.93 | 48.67 |
| tt_025C_1v80 | 40 | 82.3 | 95.3 | 109.90 | 2.94 |
| ss_100C_1v60 | 2 | 74.4 | 96.8 | 37.02 | 49.80 |
| ss_100C_1v60 | 10 | 85.2 | 104.7 | 48.57 | 38.64 |
| ss_100C_1v60 | 40 | 114.4 | 130.2 | 87.84 | 2.68 |
| ff_n40C_1v95 | 2 | 42.3 | 57.8 | 60.32 | 76.51 |
| ff_n40C_1v95 | 10 | 47.7 | 64.2 | 69.12 | 58.43 |
| ff_n40C_1v95 | 40 | 66.8 | 78.4 | 126.46 | 2.03 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 3.0108 |
| ss_100C_1v60 | 15.8043 |
| ff_n40C_1v95 | 0.8843 |

## Devices (schematic netlist)

```
.subckt urow272__buf_8 A VGND VNB VPB VPWR X
XMP0 xb A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=3.0 nf=1 m=1
XMN0 xb A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.95 nf=1 m=1
XMP1 X xb VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=8.0 nf=1 m=1
XMN1 X xb VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.2 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
