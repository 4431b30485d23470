# urow333__inv_1

![layout](img/inv_1.svg) ![symbol](img/inv_1.sym.svg)

Size 1.44 x 3.33 um (3 sites of urow333_site), area 4.7952 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 3.26 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Y | output | signal |  |

## Function

- Y = (!A)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (pJ, the net's own C V^2/2 excluded).

| corner | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 2 | 34.7 | 18.6 | 12.13 | -4.41 |
| tt_025C_1v80 | 10 | 71.7 | 35.3 | 25.26 | -17.09 |
| tt_025C_1v80 | 40 | 203.4 | 89.3 | 74.29 | -65.46 |
| ss_100C_1v60 | 2 | 42.3 | 26.6 | 9.84 | -3.27 |
| ss_100C_1v60 | 10 | 89.1 | 48.4 | 20.38 | -13.29 |
| ss_100C_1v60 | 40 | 257.5 | 126.7 | 59.07 | -51.53 |
| ff_n40C_1v95 | 2 | 30.7 | 11.3 | 13.86 | -5.29 |
| ff_n40C_1v95 | 10 | 63.5 | 27.1 | 29.51 | -20.28 |
| ff_n40C_1v95 | 40 | 181.8 | 68.2 | 86.82 | -77.13 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.2984 |
| ss_100C_1v60 | 1.4626 |
| ff_n40C_1v95 | 0.0963 |

## Devices (schematic netlist)

```
.subckt urow333__inv_1 A VGND VNB VPB VPWR Y
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
