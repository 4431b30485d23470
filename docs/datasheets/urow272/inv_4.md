# urow272__inv_4

![layout](img/inv_4.svg) ![symbol](img/inv_4.sym.svg)

Size 2.76 x 2.72 um (6 sites of urow272_site), area 7.5072 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 9.35 |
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
| tt_025C_1v80 | 2 | 24.9 | 13.9 | 23.15 | -7.36 |
| tt_025C_1v80 | 10 | 37.5 | 22.5 | 24.02 | -6.34 |
| tt_025C_1v80 | 40 | 79.9 | 45.1 | 24.88 | -5.18 |
| ss_100C_1v60 | 2 | 30.2 | 22.4 | 18.64 | -5.38 |
| ss_100C_1v60 | 10 | 45.6 | 32.4 | 19.62 | -4.41 |
| ss_100C_1v60 | 40 | 98.9 | 63.7 | 20.76 | -3.54 |
| ff_n40C_1v95 | 2 | 22.2 | 8.0 | 27.55 | -8.78 |
| ff_n40C_1v95 | 10 | 33.8 | 15.9 | 27.63 | -7.81 |
| ff_n40C_1v95 | 40 | 72.4 | 34.0 | 29.15 | -6.62 |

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
