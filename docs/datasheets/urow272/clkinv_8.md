# urow272__clkinv_8

![layout](img/clkinv_8.svg) ![symbol](img/clkinv_8.sym.svg)

Size 6.44 x 2.72 um (14 sites of urow272_site), area 17.5168 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 30.51 |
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
| tt_025C_1v80 | 2 | 20.7 | 15.0 | 57.48 | -57.41 |
| tt_025C_1v80 | 10 | 25.9 | 19.8 | 66.32 | -54.03 |
| tt_025C_1v80 | 40 | 41.5 | 32.7 | 61.45 | -47.48 |
| ss_100C_1v60 | 2 | 25.2 | 23.7 | 44.93 | -43.41 |
| ss_100C_1v60 | 10 | 31.4 | 29.4 | 52.38 | -40.68 |
| ss_100C_1v60 | 40 | 50.4 | 46.6 | 63.03 | -35.54 |
| ff_n40C_1v95 | 2 | 18.0 | 8.9 | 86.19 | -68.71 |
| ff_n40C_1v95 | 10 | 23.1 | 13.2 | 80.66 | -65.17 |
| ff_n40C_1v95 | 40 | 37.4 | 24.2 | 71.84 | -59.86 |
| tt_100C_1v80 | 2 | 17.9 | 16.4 | 69.58 | -55.21 |
| tt_100C_1v80 | 10 | 23.2 | 21.3 | 67.50 | -52.20 |
| tt_100C_1v80 | 40 | 38.1 | 35.0 | 73.76 | -47.30 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 3.1241 |
| ss_100C_1v60 | 17.0757 |
| ff_n40C_1v95 | 0.7830 |
| tt_100C_1v80 | 125.0634 |

## Devices (schematic netlist)

```
.subckt urow272__clkinv_8 A VGND VNB VPB VPWR Y
XMP0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1 m=1
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.2 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
