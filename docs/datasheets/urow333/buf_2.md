# urow333__buf_2

![layout](img/buf_2.svg) ![symbol](img/buf_2.sym.svg)

Size 2.88 x 3.33 um (6 sites of urow333_site), area 9.5904 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 2.31 |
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
| tt_025C_1v80 | 2 | 60.4 | 84.7 | 14.59 | 22.46 |
| tt_025C_1v80 | 10 | 79.8 | 99.2 | 15.38 | 22.74 |
| tt_025C_1v80 | 40 | 146.6 | 138.5 | 15.74 | 23.51 |
| ss_100C_1v60 | 2 | 85.6 | 117.4 | 12.00 | 17.64 |
| ss_100C_1v60 | 10 | 111.8 | 137.9 | 12.38 | 18.38 |
| ss_100C_1v60 | 40 | 197.3 | 191.9 | 12.88 | 18.95 |
| ff_n40C_1v95 | 2 | 46.7 | 67.0 | 16.60 | 27.09 |
| ff_n40C_1v95 | 10 | 63.3 | 78.8 | 16.99 | 27.00 |
| ff_n40C_1v95 | 40 | 122.8 | 109.3 | 17.45 | 27.63 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.7873 |
| ss_100C_1v60 | 3.9887 |
| ff_n40C_1v95 | 0.2467 |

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
