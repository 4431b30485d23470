# urow333__inv_4

![layout](img/inv_4.svg) ![symbol](img/inv_4.sym.svg)

Size 2.88 x 3.33 um (6 sites of urow333_site), area 9.5904 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 12.55 |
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
| tt_025C_1v80 | 2 | 24.9 | 11.6 | 30.20 | -9.15 |
| tt_025C_1v80 | 10 | 35.1 | 18.4 | 31.21 | -8.03 |
| tt_025C_1v80 | 40 | 69.3 | 34.2 | 32.25 | -6.56 |
| ss_100C_1v60 | 2 | 30.3 | 19.3 | 24.37 | -6.74 |
| ss_100C_1v60 | 10 | 42.6 | 26.2 | 25.49 | -5.64 |
| ss_100C_1v60 | 40 | 86.0 | 46.8 | 27.09 | -4.53 |
| ff_n40C_1v95 | 2 | 22.0 | 6.1 | 35.87 | -10.69 |
| ff_n40C_1v95 | 10 | 31.1 | 11.8 | 35.80 | -9.63 |
| ff_n40C_1v95 | 40 | 61.8 | 26.4 | 37.69 | -8.24 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.1790 |
| ss_100C_1v60 | 5.8301 |
| ff_n40C_1v95 | 0.3681 |

## Devices (schematic netlist)

```
.subckt urow333__inv_4 A VGND VNB VPB VPWR Y
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 m=1
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.9 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
