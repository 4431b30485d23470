# urow333__clkinv_4

![layout](img/clkinv_4.svg) ![symbol](img/clkinv_4.sym.svg)

Size 3.36 x 3.33 um (7 sites of urow333_site), area 11.1888 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 20.51 |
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
| tt_025C_1v80 | 2 | 21.7 | 13.5 | 42.50 | -35.37 |
| tt_025C_1v80 | 10 | 29.5 | 19.8 | 45.64 | -32.59 |
| tt_025C_1v80 | 40 | 52.9 | 36.3 | 38.35 | -28.91 |
| ss_100C_1v60 | 2 | 26.4 | 21.4 | 36.78 | -26.91 |
| ss_100C_1v60 | 10 | 35.6 | 28.7 | 39.93 | -24.53 |
| ss_100C_1v60 | 40 | 65.1 | 50.0 | 35.81 | -22.98 |
| ff_n40C_1v95 | 2 | 18.8 | 7.7 | 46.68 | -42.74 |
| ff_n40C_1v95 | 10 | 26.1 | 13.4 | 50.43 | -39.72 |
| ff_n40C_1v95 | 40 | 47.2 | 27.5 | 51.62 | -35.40 |
| tt_100C_1v80 | 2 | 19.1 | 14.6 | 49.28 | -34.04 |
| tt_100C_1v80 | 10 | 26.8 | 21.2 | 45.20 | -31.55 |
| tt_100C_1v80 | 40 | 49.2 | 39.0 | 41.45 | -25.29 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.7384 |
| ss_100C_1v60 | 8.6858 |
| ff_n40C_1v95 | 0.5222 |
| tt_100C_1v80 | 70.8658 |

## Devices (schematic netlist)

```
.subckt urow333__clkinv_4 A VGND VNB VPB VPWR Y
XMP0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=7.5 nf=1 m=1
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.9 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
