# urow333__inv_4

![layout](img/inv_4.svg) ![symbol](img/inv_4.sym.svg)

Size 2.88 x 3.33 um (6 sites of urow333_site), area 9.5904 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 12.59 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Y | output | signal |  |

## Function

- Y = (!A)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (pJ, the net's own C V^2/2 excluded).

| corner | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 2 | 22.2 | 11.4 | 34.20 | -12.29 |
| tt_025C_1v80 | 10 | 34.8 | 18.5 | 47.74 | -23.93 |
| tt_025C_1v80 | 40 | 69.3 | 34.2 | 97.07 | -71.32 |
| ss_100C_1v60 | 2 | 28.8 | 16.0 | 27.35 | -9.25 |
| ss_100C_1v60 | 10 | 41.9 | 26.2 | 38.36 | -18.29 |
| ss_100C_1v60 | 40 | 86.0 | 46.8 | 78.00 | -55.75 |
| ff_n40C_1v95 | 2 | 18.6 | 8.2 | 39.66 | -13.77 |
| ff_n40C_1v95 | 10 | 30.9 | 11.4 | 54.88 | -28.04 |
| ff_n40C_1v95 | 40 | 61.8 | 26.4 | 113.80 | -84.20 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.1790 |
| ss_100C_1v60 | 5.8301 |
| ff_n40C_1v95 | 0.3681 |

## Devices (schematic netlist)

```
.subckt urow333__inv_4 A VGND VNB VPB VPWR Y
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 m=1
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.9 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
