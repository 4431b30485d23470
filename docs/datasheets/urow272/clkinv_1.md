# urow272__clkinv_1

![layout](img/clkinv_1.svg) ![symbol](img/clkinv_1.sym.svg)

Size 1.84 x 2.72 um (4 sites of urow272_site), area 5.0048 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 4.62 |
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
| tt_025C_1v80 | 2 | 25.8 | 32.8 | 10.79 | -8.88 |
| tt_025C_1v80 | 10 | 49.9 | 70.0 | 11.71 | -8.23 |
| tt_025C_1v80 | 40 | 133.1 | 202.6 | 10.66 | -8.19 |
| ss_100C_1v60 | 2 | 31.3 | 49.3 | 7.67 | -6.92 |
| ss_100C_1v60 | 10 | 60.8 | 109.0 | 6.63 | -6.85 |
| ss_100C_1v60 | 40 | 167.1 | 322.8 | 8.50 | -5.72 |
| ff_n40C_1v95 | 2 | 22.6 | 23.7 | 10.27 | -11.36 |
| ff_n40C_1v95 | 10 | 45.2 | 51.2 | 12.34 | -8.81 |
| ff_n40C_1v95 | 40 | 121.1 | 144.9 | 12.99 | -6.98 |
| tt_100C_1v80 | 2 | 22.7 | 35.5 | 9.20 | -7.56 |
| tt_100C_1v80 | 10 | 45.9 | 76.5 | 8.47 | -5.48 |
| tt_100C_1v80 | 40 | 122.8 | 223.3 | 10.20 | -5.66 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.5457 |
| ss_100C_1v60 | 2.8578 |
| ff_n40C_1v95 | 0.1611 |
| tt_100C_1v80 | 20.8178 |

## Devices (schematic netlist)

```
.subckt urow272__clkinv_1 A VGND VNB VPB VPWR Y
XMP0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
