# urow333__inv_4

![layout](img/inv_4.svg) ![symbol](img/inv_4.sym.svg)

Size 2.40 x 3.33 um (5 sites of urow333_site), area 7.9920 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 15.73 |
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
| tt_025C_1v80 | 2 | 24.7 | 11.5 | 30.88 | -23.50 |
| tt_025C_1v80 | 10 | 35.2 | 18.3 | 28.50 | -21.08 |
| tt_025C_1v80 | 40 | 69.3 | 35.0 | 32.51 | -18.94 |
| ss_100C_1v60 | 2 | 30.1 | 19.0 | 30.29 | -17.86 |
| ss_100C_1v60 | 10 | 42.7 | 26.7 | 21.14 | -16.06 |
| ss_100C_1v60 | 40 | 86.4 | 48.1 | 27.63 | -14.43 |
| ff_n40C_1v95 | 2 | 21.8 | 6.0 | 36.49 | -28.28 |
| ff_n40C_1v95 | 10 | 31.4 | 12.1 | 33.64 | -26.01 |
| ff_n40C_1v95 | 40 | 61.7 | 26.5 | 41.90 | -21.95 |
| tt_100C_1v80 | 2 | 22.4 | 12.3 | 31.08 | -22.34 |
| tt_100C_1v80 | 10 | 32.5 | 19.4 | 32.17 | -20.63 |
| tt_100C_1v80 | 40 | 64.5 | 37.4 | 33.78 | -19.90 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.1628 |
| ss_100C_1v60 | 5.8168 |
| ff_n40C_1v95 | 0.3491 |
| tt_100C_1v80 | 47.3890 |

## Devices (schematic netlist)

```
.subckt urow333__inv_4 A VGND VNB VPB VPWR Y
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 m=1
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.9 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
