# urow333__buf_2

![layout](img/buf_2.svg) ![symbol](img/buf_2.sym.svg)

Size 2.88 x 3.33 um (6 sites of urow333_site), area 9.5904 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 3.66 |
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
| tt_025C_1v80 | 2 | 65.2 | 69.2 | 11.49 | 25.61 |
| tt_025C_1v80 | 10 | 84.5 | 81.7 | 13.06 | 26.24 |
| tt_025C_1v80 | 40 | 152.0 | 114.5 | 12.87 | 26.61 |
| ss_100C_1v60 | 2 | 93.3 | 93.2 | 10.27 | 20.60 |
| ss_100C_1v60 | 10 | 119.1 | 110.4 | 10.56 | 20.49 |
| ss_100C_1v60 | 40 | 205.5 | 156.6 | 12.15 | 22.33 |
| ff_n40C_1v95 | 2 | 50.2 | 56.9 | 13.09 | 30.54 |
| ff_n40C_1v95 | 10 | 66.8 | 67.1 | 13.79 | 29.77 |
| ff_n40C_1v95 | 40 | 127.0 | 92.8 | 14.17 | 31.57 |
| tt_100C_1v80 | 2 | 67.4 | 67.0 | 12.71 | 28.48 |
| tt_100C_1v80 | 10 | 86.2 | 80.3 | 13.19 | 28.10 |
| tt_100C_1v80 | 40 | 149.5 | 116.0 | 15.41 | 29.71 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.8860 |
| ss_100C_1v60 | 4.3691 |
| ff_n40C_1v95 | 0.2793 |
| tt_100C_1v80 | 35.5166 |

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
