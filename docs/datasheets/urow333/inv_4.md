# urow333__inv_4

![layout](img/inv_4.svg) ![symbol](img/inv_4.sym.svg)

Size 2.88 x 3.33 um (6 sites of urow333_site), area 9.5904 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 15.57 |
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
| tt_025C_1v80 | 2 | 25.0 | 11.7 | 31.21 | -21.76 |
| tt_025C_1v80 | 10 | 35.4 | 18.4 | 31.62 | -20.21 |
| tt_025C_1v80 | 40 | 69.2 | 35.1 | 32.18 | -19.22 |
| ss_100C_1v60 | 2 | 30.4 | 19.3 | 25.14 | -16.59 |
| ss_100C_1v60 | 10 | 42.9 | 26.9 | 25.78 | -15.45 |
| ss_100C_1v60 | 40 | 86.1 | 48.2 | 27.08 | -11.69 |
| ff_n40C_1v95 | 2 | 22.0 | 6.1 | 36.70 | -25.80 |
| ff_n40C_1v95 | 10 | 31.5 | 12.2 | 37.06 | -24.47 |
| ff_n40C_1v95 | 40 | 61.7 | 26.6 | 37.78 | -22.50 |
| tt_100C_1v80 | 2 | 22.6 | 12.5 | 33.37 | -20.72 |
| tt_100C_1v80 | 10 | 32.7 | 19.5 | 33.58 | -19.40 |
| tt_100C_1v80 | 40 | 64.5 | 37.5 | 35.72 | -17.99 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.1628 |
| ss_100C_1v60 | 5.8173 |
| ff_n40C_1v95 | 0.3491 |
| tt_100C_1v80 | 47.3896 |

## Devices (schematic netlist)

```
.subckt urow333__inv_4 A VGND VNB VPB VPWR Y
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 m=1
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.9 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
