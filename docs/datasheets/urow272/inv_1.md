# urow272__inv_1

![layout](img/inv_1.svg) ![symbol](img/inv_1.sym.svg)

Size 1.84 x 2.72 um (4 sites of urow272_site), area 5.0048 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 4.86 |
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
| tt_025C_1v80 | 2 | 26.7 | 24.7 | 11.10 | -9.17 |
| tt_025C_1v80 | 10 | 50.7 | 49.1 | 10.79 | -7.96 |
| tt_025C_1v80 | 40 | 134.0 | 131.7 | 11.25 | -7.10 |
| ss_100C_1v60 | 2 | 32.4 | 35.9 | 8.44 | -7.47 |
| ss_100C_1v60 | 10 | 61.9 | 70.9 | 7.67 | -6.12 |
| ss_100C_1v60 | 40 | 168.4 | 195.9 | 9.28 | -6.20 |
| ff_n40C_1v95 | 2 | 23.6 | 17.3 | 12.85 | -11.90 |
| ff_n40C_1v95 | 10 | 45.8 | 37.1 | 15.02 | -10.22 |
| ff_n40C_1v95 | 40 | 121.6 | 97.7 | 13.34 | -6.23 |
| tt_100C_1v80 | 2 | 23.7 | 26.6 | 11.14 | -8.52 |
| tt_100C_1v80 | 10 | 46.7 | 53.2 | 13.64 | -6.10 |
| tt_100C_1v80 | 40 | 123.8 | 145.1 | 11.94 | -7.65 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.5464 |
| ss_100C_1v60 | 2.8639 |
| ff_n40C_1v95 | 0.1612 |
| tt_100C_1v80 | 20.8487 |

## Devices (schematic netlist)

```
.subckt urow272__inv_1 A VGND VNB VPB VPWR Y
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=1 m=1
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
