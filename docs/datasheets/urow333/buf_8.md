# urow333__buf_8

![layout](img/buf_8.svg) ![symbol](img/buf_8.sym.svg)

Size 7.20 x 3.33 um (15 sites of urow333_site), area 23.9760 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 20.53 |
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
| tt_025C_1v80 | 2 | 45.5 | 50.9 | 24.07 | 106.45 |
| tt_025C_1v80 | 10 | 50.7 | 54.7 | 25.48 | 96.15 |
| tt_025C_1v80 | 40 | 68.4 | 64.9 | 30.52 | 114.25 |
| ss_100C_1v60 | 2 | 62.9 | 66.9 | 21.80 | 80.11 |
| ss_100C_1v60 | 10 | 69.9 | 72.1 | 22.94 | 86.43 |
| ss_100C_1v60 | 40 | 92.9 | 86.3 | 25.52 | 87.89 |
| ff_n40C_1v95 | 2 | 35.1 | 42.5 | 24.01 | 126.25 |
| ff_n40C_1v95 | 10 | 39.5 | 45.6 | 30.45 | 123.69 |
| ff_n40C_1v95 | 40 | 55.0 | 53.8 | 29.23 | 130.44 |
| tt_100C_1v80 | 2 | 47.1 | 48.9 | 26.81 | 104.60 |
| tt_100C_1v80 | 10 | 52.2 | 52.9 | 27.98 | 118.38 |
| tt_100C_1v80 | 40 | 69.0 | 64.0 | 31.17 | 114.41 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 4.0073 |
| ss_100C_1v60 | 20.2745 |
| ff_n40C_1v95 | 1.1538 |
| tt_100C_1v80 | 165.5876 |

## Devices (schematic netlist)

```
.subckt urow333__buf_8 A VGND VNB VPB VPWR X
XMP0 xb A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=7.5 nf=1 m=1
XMN0 xb A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.9 nf=1 m=1
XMP1 X xb VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1 m=1
XMN1 X xb VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=7.8 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
