# urow333__inv_1

![layout](img/inv_1.svg) ![symbol](img/inv_1.sym.svg)

Size 1.92 x 3.33 um (4 sites of urow333_site), area 6.3936 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 6.12 |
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
| tt_025C_1v80 | 2 | 25.7 | 20.6 | 13.86 | -10.67 |
| tt_025C_1v80 | 10 | 45.2 | 38.0 | 13.90 | -10.11 |
| tt_025C_1v80 | 40 | 111.3 | 92.3 | 14.05 | -8.69 |
| ss_100C_1v60 | 2 | 31.3 | 29.8 | 11.18 | -8.35 |
| ss_100C_1v60 | 10 | 55.1 | 52.6 | 11.61 | -6.04 |
| ss_100C_1v60 | 40 | 139.5 | 131.4 | 11.99 | -7.01 |
| ff_n40C_1v95 | 2 | 22.4 | 14.0 | 16.34 | -12.93 |
| ff_n40C_1v95 | 10 | 40.4 | 28.8 | 16.47 | -11.89 |
| ff_n40C_1v95 | 40 | 99.5 | 70.1 | 17.08 | -10.85 |
| tt_100C_1v80 | 2 | 23.0 | 22.2 | 14.73 | -10.33 |
| tt_100C_1v80 | 10 | 41.9 | 41.0 | 15.53 | -9.58 |
| tt_100C_1v80 | 40 | 103.7 | 101.3 | 16.35 | -9.52 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.5862 |
| ss_100C_1v60 | 2.8959 |
| ff_n40C_1v95 | 0.1829 |
| tt_100C_1v80 | 23.5945 |

## Devices (schematic netlist)

```
.subckt urow333__inv_1 A VGND VNB VPB VPWR Y
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 m=1
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
