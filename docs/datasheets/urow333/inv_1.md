# urow333__inv_1

![layout](img/inv_1.svg) ![symbol](img/inv_1.sym.svg)

Size 1.92 x 3.33 um (4 sites of urow333_site), area 6.3936 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 6.29 |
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
| tt_025C_1v80 | 2 | 25.7 | 20.6 | 13.83 | -10.97 |
| tt_025C_1v80 | 10 | 45.2 | 38.0 | 14.25 | -9.94 |
| tt_025C_1v80 | 40 | 111.3 | 92.3 | 14.74 | -9.22 |
| ss_100C_1v60 | 2 | 31.3 | 29.8 | 11.21 | -8.21 |
| ss_100C_1v60 | 10 | 55.1 | 52.6 | 11.61 | -7.24 |
| ss_100C_1v60 | 40 | 139.5 | 131.4 | 11.92 | -6.81 |
| ff_n40C_1v95 | 2 | 22.4 | 14.0 | 16.29 | -13.26 |
| ff_n40C_1v95 | 10 | 40.4 | 28.8 | 16.45 | -12.04 |
| ff_n40C_1v95 | 40 | 99.5 | 70.1 | 17.01 | -11.21 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.5862 |
| ss_100C_1v60 | 2.8959 |
| ff_n40C_1v95 | 0.1829 |

## Devices (schematic netlist)

```
.subckt urow333__inv_1 A VGND VNB VPB VPWR Y
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 m=1
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
