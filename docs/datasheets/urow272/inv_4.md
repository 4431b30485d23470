# urow272__inv_4

![layout](img/inv_4.svg) ![symbol](img/inv_4.sym.svg)

Size 2.76 x 2.72 um (6 sites of urow272_site), area 7.5072 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 12.26 |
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
| tt_025C_1v80 | 2 | 24.9 | 13.9 | 27.83 | -18.92 |
| tt_025C_1v80 | 10 | 37.7 | 22.7 | 28.53 | -17.00 |
| tt_025C_1v80 | 40 | 80.1 | 45.7 | 22.07 | -14.95 |
| ss_100C_1v60 | 2 | 30.3 | 22.4 | 23.62 | -14.44 |
| ss_100C_1v60 | 10 | 45.9 | 33.0 | 22.03 | -12.76 |
| ss_100C_1v60 | 40 | 100.4 | 65.2 | 19.22 | -11.34 |
| ff_n40C_1v95 | 2 | 22.2 | 8.0 | 27.82 | -22.59 |
| ff_n40C_1v95 | 10 | 34.0 | 15.8 | 28.78 | -20.66 |
| ff_n40C_1v95 | 40 | 72.5 | 34.6 | 31.33 | -21.81 |
| tt_100C_1v80 | 2 | 22.4 | 15.0 | 24.41 | -18.03 |
| tt_100C_1v80 | 10 | 34.8 | 24.2 | 22.64 | -16.39 |
| tt_100C_1v80 | 40 | 74.3 | 49.1 | 28.72 | -14.33 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.0811 |
| ss_100C_1v60 | 5.7356 |
| ff_n40C_1v95 | 0.3055 |
| tt_100C_1v80 | 41.8139 |

## Devices (schematic netlist)

```
.subckt urow272__inv_4 A VGND VNB VPB VPWR Y
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=4.0 nf=1 m=1
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.6 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
