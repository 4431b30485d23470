# urow333__clkinv_1

![layout](img/clkinv_1.svg) ![symbol](img/clkinv_1.sym.svg)

Size 1.44 x 3.33 um (3 sites of urow333_site), area 4.7952 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 5.65 |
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
| tt_025C_1v80 | 2 | 24.5 | 26.7 | 12.62 | -11.41 |
| tt_025C_1v80 | 10 | 44.3 | 51.7 | 12.32 | -10.22 |
| tt_025C_1v80 | 40 | 110.5 | 137.4 | 14.49 | -9.24 |
| ss_100C_1v60 | 2 | 29.8 | 38.7 | 11.83 | -8.64 |
| ss_100C_1v60 | 10 | 53.8 | 75.2 | 11.58 | -8.62 |
| ss_100C_1v60 | 40 | 138.6 | 205.5 | 10.30 | -5.71 |
| ff_n40C_1v95 | 2 | 21.2 | 19.0 | 13.05 | -13.10 |
| ff_n40C_1v95 | 10 | 39.6 | 39.0 | 16.48 | -12.20 |
| ff_n40C_1v95 | 40 | 98.7 | 101.6 | 15.91 | -10.57 |
| tt_100C_1v80 | 2 | 21.6 | 28.8 | 12.76 | -11.67 |
| tt_100C_1v80 | 10 | 41.0 | 56.1 | 12.66 | -7.04 |
| tt_100C_1v80 | 40 | 102.9 | 151.4 | 14.77 | -10.03 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.5851 |
| ss_100C_1v60 | 2.8859 |
| ff_n40C_1v95 | 0.1827 |
| tt_100C_1v80 | 23.5485 |

## Devices (schematic netlist)

```
.subckt urow333__clkinv_1 A VGND VNB VPB VPWR Y
XMP0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 m=1
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
