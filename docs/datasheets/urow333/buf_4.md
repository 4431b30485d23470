# urow333__buf_4

![layout](img/buf_4.svg) ![symbol](img/buf_4.sym.svg)

Size 3.84 x 3.33 um (8 sites of urow333_site), area 12.7872 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 6.97 |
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
| tt_025C_1v80 | 2 | 56.5 | 61.4 | 18.07 | 45.88 |
| tt_025C_1v80 | 10 | 67.0 | 69.1 | 18.84 | 46.14 |
| tt_025C_1v80 | 40 | 101.5 | 88.5 | 19.88 | 47.75 |
| ss_100C_1v60 | 2 | 80.0 | 81.8 | 17.51 | 37.03 |
| ss_100C_1v60 | 10 | 94.4 | 92.2 | 15.98 | 38.15 |
| ss_100C_1v60 | 40 | 139.6 | 119.2 | 17.92 | 37.52 |
| ff_n40C_1v95 | 2 | 43.6 | 51.1 | 20.27 | 55.92 |
| ff_n40C_1v95 | 10 | 52.5 | 57.4 | 21.33 | 54.78 |
| ff_n40C_1v95 | 40 | 82.9 | 72.9 | 22.72 | 58.29 |
| tt_100C_1v80 | 2 | 58.5 | 59.3 | 19.50 | 49.47 |
| tt_100C_1v80 | 10 | 68.9 | 67.2 | 20.08 | 50.31 |
| tt_100C_1v80 | 40 | 101.8 | 88.2 | 21.87 | 50.64 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.7493 |
| ss_100C_1v60 | 8.7118 |
| ff_n40C_1v95 | 0.5319 |
| tt_100C_1v80 | 71.0009 |

## Devices (schematic netlist)

```
.subckt urow333__buf_4 A VGND VNB VPB VPWR X
XMP0 VPWR A n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 m=1
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.26 nf=1 m=1
XMP1 VPWR n1 X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 m=1
XMN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.9 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
