# urow333__inv_4

![layout](img/inv_4.svg) ![symbol](img/inv_4.sym.svg)

Size 2.88 x 3.33 um (6 sites of urow333_site), area 9.5904 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 16.00 |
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
| tt_025C_1v80 | 2 | 25.0 | 11.7 | 31.12 | -22.69 |
| tt_025C_1v80 | 10 | 35.4 | 18.4 | 31.55 | -20.83 |
| tt_025C_1v80 | 40 | 69.2 | 35.1 | 32.95 | -18.80 |
| ss_100C_1v60 | 2 | 30.4 | 19.3 | 25.13 | -17.26 |
| ss_100C_1v60 | 10 | 42.9 | 26.9 | 25.76 | -15.27 |
| ss_100C_1v60 | 40 | 86.1 | 48.2 | 27.10 | -13.83 |
| ff_n40C_1v95 | 2 | 22.0 | 6.1 | 37.09 | -26.78 |
| ff_n40C_1v95 | 10 | 31.5 | 12.2 | 36.96 | -24.94 |
| ff_n40C_1v95 | 40 | 61.7 | 26.6 | 37.70 | -22.93 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.1628 |
| ss_100C_1v60 | 5.8173 |
| ff_n40C_1v95 | 0.3491 |

## Devices (schematic netlist)

```
.subckt urow333__inv_4 A VGND VNB VPB VPWR Y
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 m=1
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.9 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
