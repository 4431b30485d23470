# urow272__inv_8

![layout](img/inv_8.svg) ![symbol](img/inv_8.sym.svg)

Size 4.60 x 2.72 um (10 sites of urow272_site), area 12.5120 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 24.53 |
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
| tt_025C_1v80 | 2 | 23.2 | 12.7 | 55.90 | -38.02 |
| tt_025C_1v80 | 10 | 30.3 | 17.9 | 51.64 | -35.32 |
| tt_025C_1v80 | 40 | 52.2 | 31.1 | 51.92 | -31.82 |
| ss_100C_1v60 | 2 | 28.2 | 21.0 | 41.48 | -30.14 |
| ss_100C_1v60 | 10 | 36.8 | 26.9 | 41.79 | -23.11 |
| ss_100C_1v60 | 40 | 64.2 | 44.2 | 36.27 | -25.37 |
| ff_n40C_1v95 | 2 | 20.7 | 6.9 | 57.93 | -45.20 |
| ff_n40C_1v95 | 10 | 27.1 | 11.5 | 54.55 | -42.54 |
| ff_n40C_1v95 | 40 | 47.2 | 22.9 | 60.95 | -38.76 |
| tt_100C_1v80 | 2 | 20.8 | 13.7 | 47.63 | -36.35 |
| tt_100C_1v80 | 10 | 27.5 | 19.0 | 62.01 | -34.01 |
| tt_100C_1v80 | 40 | 48.3 | 33.1 | 49.39 | -28.69 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 2.1088 |
| ss_100C_1v60 | 11.4289 |
| ff_n40C_1v95 | 0.5483 |
| tt_100C_1v80 | 83.5743 |

## Devices (schematic netlist)

```
.subckt urow272__inv_8 A VGND VNB VPB VPWR Y
XMP0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 m=1
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.2 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
