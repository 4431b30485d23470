# urow333__buf_2

![layout](img/buf_2.svg) ![symbol](img/buf_2.sym.svg)

Size 2.88 x 3.33 um (6 sites of urow333_site), area 9.5904 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 3.54 |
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
| tt_025C_1v80 | 2 | 62.0 | 66.6 | 10.54 | 23.99 |
| tt_025C_1v80 | 10 | 81.6 | 79.7 | 10.97 | 24.46 |
| tt_025C_1v80 | 40 | 148.8 | 112.7 | 12.13 | 24.87 |
| ss_100C_1v60 | 2 | 88.4 | 89.4 | 9.19 | 19.06 |
| ss_100C_1v60 | 10 | 114.7 | 107.3 | 9.72 | 19.20 |
| ss_100C_1v60 | 40 | 201.2 | 153.9 | 10.24 | 20.18 |
| ff_n40C_1v95 | 2 | 47.8 | 55.0 | 11.69 | 28.52 |
| ff_n40C_1v95 | 10 | 64.7 | 65.6 | 12.20 | 28.84 |
| ff_n40C_1v95 | 40 | 124.6 | 91.4 | 13.43 | 29.52 |
| tt_100C_1v80 | 2 | 64.1 | 64.3 | 11.26 | 25.39 |
| tt_100C_1v80 | 10 | 83.3 | 78.1 | 11.71 | 25.75 |
| tt_100C_1v80 | 40 | 146.5 | 114.1 | 11.68 | 27.14 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.8860 |
| ss_100C_1v60 | 4.3671 |
| ff_n40C_1v95 | 0.2793 |
| tt_100C_1v80 | 35.5144 |

## Devices (schematic netlist)

```
.subckt urow333__buf_2 A VGND VNB VPB VPWR X
XMP0 xb A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMN0 xb A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMP1 X xb VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 m=1
XMN1 X xb VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.95 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
