# urow272__inv_1

![layout](img/inv_1.svg) ![symbol](img/inv_1.sym.svg)

Size 1.84 x 2.72 um (4 sites of urow272_site), area 5.0048 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 4.88 |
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
| tt_025C_1v80 | 2 | 26.6 | 24.7 | 10.81 | -8.85 |
| tt_025C_1v80 | 10 | 50.5 | 49.1 | 11.20 | -8.02 |
| tt_025C_1v80 | 40 | 133.5 | 131.6 | 11.52 | -7.62 |
| ss_100C_1v60 | 2 | 32.3 | 35.9 | 8.76 | -6.60 |
| ss_100C_1v60 | 10 | 61.8 | 70.8 | 9.06 | -5.78 |
| ss_100C_1v60 | 40 | 167.8 | 195.7 | 9.20 | -5.59 |
| ff_n40C_1v95 | 2 | 23.5 | 17.4 | 12.70 | -10.71 |
| ff_n40C_1v95 | 10 | 45.7 | 37.1 | 12.93 | -9.76 |
| ff_n40C_1v95 | 40 | 121.3 | 97.7 | 13.31 | -9.08 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.5464 |
| ss_100C_1v60 | 2.8639 |
| ff_n40C_1v95 | 0.1612 |

## Devices (schematic netlist)

```
.subckt urow272__inv_1 A VGND VNB VPB VPWR Y
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=1 m=1
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
