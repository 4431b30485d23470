# urow272__clkinv_2

![layout](img/clkinv_2.svg) ![symbol](img/clkinv_2.sym.svg)

Size 1.84 x 2.72 um (4 sites of urow272_site), area 5.0048 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 5.62 |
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
| tt_025C_1v80 | 2 | 27.4 | 19.4 | 11.74 | -9.34 |
| tt_025C_1v80 | 10 | 51.3 | 37.1 | 14.93 | -8.17 |
| tt_025C_1v80 | 40 | 134.9 | 92.2 | 12.72 | -7.47 |
| ss_100C_1v60 | 2 | 33.2 | 29.5 | 8.65 | -7.06 |
| ss_100C_1v60 | 10 | 62.9 | 54.1 | 10.73 | -6.10 |
| ss_100C_1v60 | 40 | 169.4 | 140.1 | 9.60 | -4.06 |
| ff_n40C_1v95 | 2 | 24.4 | 12.7 | 13.81 | -11.28 |
| ff_n40C_1v95 | 10 | 46.4 | 27.4 | 15.73 | -9.99 |
| ff_n40C_1v95 | 40 | 122.6 | 67.9 | 14.50 | -6.62 |
| tt_100C_1v80 | 2 | 24.6 | 20.8 | 11.26 | -8.38 |
| tt_100C_1v80 | 10 | 47.4 | 39.7 | 13.49 | -6.21 |
| tt_100C_1v80 | 40 | 124.9 | 100.9 | 12.38 | -5.44 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.5501 |
| ss_100C_1v60 | 2.8683 |
| ff_n40C_1v95 | 0.1650 |
| tt_100C_1v80 | 20.8782 |

## Devices (schematic netlist)

```
.subckt urow272__clkinv_2 A VGND VNB VPB VPWR Y
XMP0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
