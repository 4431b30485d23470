# urow333__inv_1

![layout](img/inv_1.svg) ![symbol](img/inv_1.sym.svg)

Size 1.92 x 3.33 um (4 sites of urow333_site), area 6.3936 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 3.23 |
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
| tt_025C_1v80 | 2 | 35.3 | 18.6 | 8.72 | -1.29 |
| tt_025C_1v80 | 10 | 71.7 | 35.3 | 9.06 | -0.90 |
| tt_025C_1v80 | 40 | 203.4 | 89.3 | 9.46 | -0.68 |
| ss_100C_1v60 | 2 | 43.2 | 26.8 | 7.19 | -0.78 |
| ss_100C_1v60 | 10 | 89.1 | 48.4 | 7.65 | -0.49 |
| ss_100C_1v60 | 40 | 257.5 | 126.7 | 7.90 | -0.33 |
| ff_n40C_1v95 | 2 | 31.2 | 12.0 | 10.00 | -1.71 |
| ff_n40C_1v95 | 10 | 63.5 | 27.1 | 10.48 | -1.29 |
| ff_n40C_1v95 | 40 | 181.8 | 68.2 | 10.83 | -1.08 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.2984 |
| ss_100C_1v60 | 1.4626 |
| ff_n40C_1v95 | 0.0963 |

## Devices (schematic netlist)

```
.subckt urow333__inv_1 A VGND VNB VPB VPWR Y
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 m=1
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
