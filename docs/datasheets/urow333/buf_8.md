# urow333__buf_8

![layout](img/buf_8.svg) ![symbol](img/buf_8.sym.svg)

Size 8.16 x 3.33 um (17 sites of urow333_site), area 27.1728 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 20.01 |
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
| tt_025C_1v80 | 2 | 45.9 | 51.2 | 27.55 | 105.41 |
| tt_025C_1v80 | 10 | 51.1 | 55.0 | 28.75 | 106.90 |
| tt_025C_1v80 | 40 | 68.7 | 65.3 | 31.10 | 108.79 |
| ss_100C_1v60 | 2 | 63.5 | 67.5 | 23.78 | 84.11 |
| ss_100C_1v60 | 10 | 70.5 | 72.6 | 27.36 | 85.59 |
| ss_100C_1v60 | 40 | 93.5 | 86.9 | 29.85 | 86.22 |
| ff_n40C_1v95 | 2 | 35.3 | 42.7 | 29.16 | 124.16 |
| ff_n40C_1v95 | 10 | 39.8 | 45.9 | 30.20 | 125.08 |
| ff_n40C_1v95 | 40 | 55.2 | 54.1 | 32.97 | 123.85 |
| tt_100C_1v80 | 2 | 47.5 | 49.3 | 30.19 | 111.22 |
| tt_100C_1v80 | 10 | 52.6 | 53.3 | 31.20 | 111.98 |
| tt_100C_1v80 | 40 | 69.3 | 64.3 | 33.75 | 114.88 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 3.9781 |
| ss_100C_1v60 | 20.2530 |
| ff_n40C_1v95 | 1.1196 |
| tt_100C_1v80 | 165.5604 |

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
