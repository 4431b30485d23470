# urow333__inv_8

![layout](img/inv_8.svg) ![symbol](img/inv_8.sym.svg)

Size 4.32 x 3.33 um (9 sites of urow333_site), area 14.3856 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 32.04 |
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
| tt_025C_1v80 | 2 | 23.4 | 10.6 | 60.30 | -47.47 |
| tt_025C_1v80 | 10 | 29.1 | 14.5 | 61.85 | -44.46 |
| tt_025C_1v80 | 40 | 46.8 | 24.5 | 63.65 | -39.99 |
| ss_100C_1v60 | 2 | 28.4 | 18.0 | 52.37 | -36.08 |
| ss_100C_1v60 | 10 | 35.3 | 22.4 | 52.72 | -33.65 |
| ss_100C_1v60 | 40 | 57.4 | 34.4 | 56.83 | -31.26 |
| ff_n40C_1v95 | 2 | 20.5 | 5.1 | 76.62 | -55.81 |
| ff_n40C_1v95 | 10 | 25.8 | 8.7 | 75.86 | -53.12 |
| ff_n40C_1v95 | 40 | 41.8 | 17.6 | 73.53 | -48.64 |
| tt_100C_1v80 | 2 | 21.1 | 11.4 | 76.47 | -42.84 |
| tt_100C_1v80 | 10 | 26.6 | 15.4 | 56.57 | -42.57 |
| tt_100C_1v80 | 40 | 43.7 | 26.1 | 67.15 | -38.62 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 2.2722 |
| ss_100C_1v60 | 11.5913 |
| ff_n40C_1v95 | 0.6354 |
| tt_100C_1v80 | 94.7248 |

## Devices (schematic netlist)

```
.subckt urow333__inv_8 A VGND VNB VPB VPWR Y
XMP0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1 m=1
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=7.8 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
