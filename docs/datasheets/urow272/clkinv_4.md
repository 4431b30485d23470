# urow272__clkinv_4

![layout](img/clkinv_4.svg) ![symbol](img/clkinv_4.sym.svg)

Size 3.68 x 2.72 um (8 sites of urow272_site), area 10.0096 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 16.15 |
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
| tt_025C_1v80 | 2 | 21.9 | 16.2 | 39.90 | -28.69 |
| tt_025C_1v80 | 10 | 31.4 | 24.5 | 24.94 | -26.01 |
| tt_025C_1v80 | 40 | 60.4 | 47.3 | 31.62 | -23.09 |
| ss_100C_1v60 | 2 | 26.7 | 25.1 | 26.57 | -21.82 |
| ss_100C_1v60 | 10 | 38.0 | 35.4 | 20.51 | -19.65 |
| ss_100C_1v60 | 40 | 74.6 | 67.8 | 27.98 | -17.81 |
| ff_n40C_1v95 | 2 | 19.2 | 10.0 | 35.48 | -34.43 |
| ff_n40C_1v95 | 10 | 28.2 | 17.3 | 41.15 | -33.23 |
| ff_n40C_1v95 | 40 | 54.6 | 35.9 | 33.15 | -28.28 |
| tt_100C_1v80 | 2 | 19.2 | 17.6 | 35.12 | -27.55 |
| tt_100C_1v80 | 10 | 28.5 | 26.2 | 34.99 | -25.18 |
| tt_100C_1v80 | 40 | 55.6 | 51.1 | 35.10 | -26.88 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.5888 |
| ss_100C_1v60 | 8.5589 |
| ff_n40C_1v95 | 0.4229 |
| tt_100C_1v80 | 62.5585 |

## Devices (schematic netlist)

```
.subckt urow272__clkinv_4 A VGND VNB VPB VPWR Y
XMP0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 m=1
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.6 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
