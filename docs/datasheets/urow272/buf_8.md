# urow272__buf_8

![layout](img/buf_8.svg) ![symbol](img/buf_8.sym.svg)

Size 7.82 x 2.72 um (17 sites of urow272_site), area 21.2704 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 7.08 |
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
| tt_025C_1v80 | 2 | 53.5 | 71.8 | 42.32 | 64.46 |
| tt_025C_1v80 | 10 | 60.4 | 78.4 | 43.06 | 65.08 |
| tt_025C_1v80 | 40 | 82.3 | 95.3 | 45.02 | 67.31 |
| ss_100C_1v60 | 2 | 75.6 | 97.7 | 34.67 | 50.81 |
| ss_100C_1v60 | 10 | 85.1 | 106.6 | 35.44 | 51.66 |
| ss_100C_1v60 | 40 | 114.4 | 130.2 | 36.61 | 53.90 |
| ff_n40C_1v95 | 2 | 41.4 | 59.9 | 48.30 | 77.73 |
| ff_n40C_1v95 | 10 | 47.2 | 65.2 | 48.83 | 76.93 |
| ff_n40C_1v95 | 40 | 66.8 | 78.4 | 49.66 | 78.93 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 3.0108 |
| ss_100C_1v60 | 15.8043 |
| ff_n40C_1v95 | 0.8843 |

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
