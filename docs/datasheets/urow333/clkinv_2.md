# urow333__clkinv_2

![layout](img/clkinv_2.svg) ![symbol](img/clkinv_2.sym.svg)

Size 1.44 x 3.33 um (3 sites of urow333_site), area 4.7952 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 7.42 |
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
| tt_025C_1v80 | 2 | 26.5 | 15.9 | 13.93 | -12.04 |
| tt_025C_1v80 | 10 | 45.9 | 28.9 | 13.37 | -10.15 |
| tt_025C_1v80 | 40 | 112.5 | 65.6 | 16.06 | -9.14 |
| ss_100C_1v60 | 2 | 32.1 | 24.3 | 11.11 | -8.71 |
| ss_100C_1v60 | 10 | 55.9 | 40.7 | 12.04 | -7.63 |
| ss_100C_1v60 | 40 | 141.2 | 94.1 | 10.35 | -8.26 |
| ff_n40C_1v95 | 2 | 23.4 | 9.8 | 16.31 | -13.81 |
| ff_n40C_1v95 | 10 | 41.0 | 21.2 | 18.03 | -12.42 |
| ff_n40C_1v95 | 40 | 100.5 | 49.6 | 18.43 | -11.27 |
| tt_100C_1v80 | 2 | 23.9 | 17.0 | 16.83 | -10.99 |
| tt_100C_1v80 | 10 | 42.6 | 30.8 | 15.93 | -9.81 |
| tt_100C_1v80 | 40 | 105.0 | 71.4 | 16.97 | -8.86 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.5905 |
| ss_100C_1v60 | 2.9041 |
| ff_n40C_1v95 | 0.1867 |
| tt_100C_1v80 | 23.6463 |

## Devices (schematic netlist)

```
.subckt urow333__clkinv_2 A VGND VNB VPB VPWR Y
XMP0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 m=1
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
