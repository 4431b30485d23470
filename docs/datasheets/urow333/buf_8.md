# urow333__buf_8

![layout](img/buf_8.svg) ![symbol](img/buf_8.sym.svg)

Size 8.16 x 3.33 um (17 sites of urow333_site), area 27.1728 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 20.65 |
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
| tt_025C_1v80 | 2 | 45.9 | 51.2 | 25.89 | 105.67 |
| tt_025C_1v80 | 10 | 51.1 | 55.0 | 27.25 | 106.74 |
| tt_025C_1v80 | 40 | 68.7 | 65.3 | 30.17 | 110.45 |
| ss_100C_1v60 | 2 | 63.5 | 67.5 | 20.27 | 81.31 |
| ss_100C_1v60 | 10 | 70.5 | 72.6 | 24.28 | 85.48 |
| ss_100C_1v60 | 40 | 93.5 | 86.9 | 32.08 | 88.82 |
| ff_n40C_1v95 | 2 | 35.3 | 42.7 | 27.63 | 118.55 |
| ff_n40C_1v95 | 10 | 39.8 | 45.9 | 28.67 | 129.84 |
| ff_n40C_1v95 | 40 | 55.2 | 54.1 | 31.92 | 130.16 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 3.9781 |
| ss_100C_1v60 | 20.2530 |
| ff_n40C_1v95 | 1.1196 |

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
