# urow333__inv_1

![layout](img/inv_1.svg) ![symbol](img/inv_1.sym.svg)

Size 1.44 x 3.33 um (3 sites of urow333_site), area 4.7952 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 6.34 |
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
| tt_025C_1v80 | 2 | 25.6 | 20.4 | 13.39 | -10.38 |
| tt_025C_1v80 | 10 | 45.1 | 37.9 | 15.43 | -10.05 |
| tt_025C_1v80 | 40 | 111.4 | 92.2 | 14.68 | -9.37 |
| ss_100C_1v60 | 2 | 31.1 | 29.6 | 10.39 | -8.44 |
| ss_100C_1v60 | 10 | 55.1 | 52.5 | 11.56 | -7.46 |
| ss_100C_1v60 | 40 | 139.8 | 131.4 | 11.33 | -6.96 |
| ff_n40C_1v95 | 2 | 22.3 | 13.8 | 18.27 | -13.81 |
| ff_n40C_1v95 | 10 | 40.4 | 28.7 | 17.26 | -12.72 |
| ff_n40C_1v95 | 40 | 99.6 | 70.0 | 16.03 | -11.61 |
| tt_100C_1v80 | 2 | 22.8 | 22.0 | 15.85 | -12.06 |
| tt_100C_1v80 | 10 | 41.9 | 40.8 | 13.38 | -9.73 |
| tt_100C_1v80 | 40 | 104.0 | 101.3 | 15.30 | -10.35 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.5862 |
| ss_100C_1v60 | 2.8958 |
| ff_n40C_1v95 | 0.1829 |
| tt_100C_1v80 | 23.5944 |

## Devices (schematic netlist)

```
.subckt urow333__inv_1 A VGND VNB VPB VPWR Y
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 m=1
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
