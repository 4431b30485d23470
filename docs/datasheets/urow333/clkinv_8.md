# urow333__clkinv_8

![layout](img/clkinv_8.svg) ![symbol](img/clkinv_8.sym.svg)

Size 5.76 x 3.33 um (12 sites of urow333_site), area 19.1808 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 41.06 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Y | output | signal |  |

## Function

- Y = (!A)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded).

| corner | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 2 | 20.7 | 12.6 | 88.87 | -75.90 |
| tt_025C_1v80 | 10 | 24.9 | 16.2 | 81.01 | -67.91 |
| tt_025C_1v80 | 40 | 37.7 | 25.9 | 80.88 | -63.27 |
| ss_100C_1v60 | 2 | 25.2 | 20.4 | 60.32 | -54.38 |
| ss_100C_1v60 | 10 | 30.3 | 24.5 | 64.96 | -51.23 |
| ss_100C_1v60 | 40 | 45.8 | 36.3 | 63.17 | -46.93 |
| ff_n40C_1v95 | 2 | 17.8 | 6.9 | 108.18 | -84.76 |
| ff_n40C_1v95 | 10 | 22.0 | 10.2 | 95.85 | -81.21 |
| ff_n40C_1v95 | 40 | 33.6 | 18.7 | 99.47 | -73.85 |
| tt_100C_1v80 | 2 | 18.0 | 13.7 | 94.65 | -68.68 |
| tt_100C_1v80 | 10 | 22.4 | 17.4 | 82.55 | -65.31 |
| tt_100C_1v80 | 40 | 34.7 | 27.6 | 92.76 | -59.49 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 3.3941 |
| ss_100C_1v60 | 17.3063 |
| ff_n40C_1v95 | 0.9474 |
| tt_100C_1v80 | 141.6490 |

## Devices (schematic netlist)

```
.subckt urow333__clkinv_8 A VGND VNB VPB VPWR Y
XMP0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=15 nf=1 m=1
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=7.8 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
