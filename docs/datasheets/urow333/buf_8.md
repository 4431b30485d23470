# urow333__buf_8

![layout](img/buf_8.svg) ![symbol](img/buf_8.sym.svg)

Size 8.16 x 3.33 um (17 sites of urow333_site), area 27.1728 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 9.49 |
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
| tt_025C_1v80 | 2 | 50.2 | 71.8 | 55.39 | 87.95 |
| tt_025C_1v80 | 10 | 55.5 | 76.7 | 56.22 | 88.21 |
| tt_025C_1v80 | 40 | 72.8 | 89.8 | 58.77 | 90.54 |
| ss_100C_1v60 | 2 | 69.2 | 97.0 | 45.59 | 69.05 |
| ss_100C_1v60 | 10 | 76.5 | 103.7 | 46.46 | 69.80 |
| ss_100C_1v60 | 40 | 99.5 | 120.7 | 48.57 | 72.15 |
| ff_n40C_1v95 | 2 | 39.0 | 59.4 | 63.23 | 107.10 |
| ff_n40C_1v95 | 10 | 43.5 | 63.4 | 63.77 | 105.49 |
| ff_n40C_1v95 | 40 | 58.9 | 73.5 | 65.65 | 106.72 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 3.2354 |
| ss_100C_1v60 | 16.0294 |
| ff_n40C_1v95 | 1.0042 |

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
