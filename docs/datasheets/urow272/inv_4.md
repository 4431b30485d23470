# urow272__inv_4

![layout](img/inv_4.svg) ![symbol](img/inv_4.sym.svg)

Size 2.76 x 2.72 um (6 sites of urow272_site), area 7.5072 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 9.34 |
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
| tt_025C_1v80 | 2 | 22.2 | 12.6 | 27.03 | -10.54 |
| tt_025C_1v80 | 10 | 37.1 | 22.5 | 40.52 | -22.34 |
| tt_025C_1v80 | 40 | 79.9 | 45.1 | 89.63 | -69.95 |
| ss_100C_1v60 | 2 | 28.7 | 18.7 | 21.54 | -7.88 |
| ss_100C_1v60 | 10 | 45.0 | 32.2 | 32.49 | -17.09 |
| ss_100C_1v60 | 40 | 98.9 | 63.7 | 71.79 | -54.76 |
| ff_n40C_1v95 | 2 | 18.9 | 10.0 | 31.43 | -12.12 |
| ff_n40C_1v95 | 10 | 33.5 | 15.4 | 46.67 | -26.41 |
| ff_n40C_1v95 | 40 | 72.4 | 34.0 | 105.23 | -82.60 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.0973 |
| ss_100C_1v60 | 5.7484 |
| ff_n40C_1v95 | 0.3245 |

## Devices (schematic netlist)

```
.subckt urow272__inv_4 A VGND VNB VPB VPWR Y
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=4.0 nf=1 m=1
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.6 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
