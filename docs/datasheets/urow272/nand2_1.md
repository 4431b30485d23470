# urow272__nand2_1

![layout](img/nand2_1.svg) ![symbol](img/nand2_1.sym.svg)

Size 1.84 x 2.72 um (4 sites of urow272_site), area 5.0048 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 3.06 |
| B | input | signal | 2.95 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Y | output | signal |  |

## Function

- Y = (!A) | (!B)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | Y | A | - | negative | 2 | 42.9 | 39.5 | 7.62 | -1.08 |
| tt_025C_1v80 | Y | A | - | negative | 10 | 87.9 | 82.0 | 7.65 | -0.45 |
| tt_025C_1v80 | Y | A | - | negative | 40 | 253.8 | 238.0 | 7.71 | -1.10 |
| tt_025C_1v80 | Y | B | - | negative | 2 | 47.9 | 41.4 | 9.88 | -0.81 |
| tt_025C_1v80 | Y | B | - | negative | 10 | 92.6 | 83.8 | 9.73 | -0.31 |
| tt_025C_1v80 | Y | B | - | negative | 40 | 258.2 | 239.7 | 9.68 | -1.02 |
| ss_100C_1v60 | Y | A | - | negative | 2 | 53.0 | 62.5 | 6.28 | -0.66 |
| ss_100C_1v60 | Y | A | - | negative | 10 | 110.4 | 133.7 | 6.50 | -0.79 |
| ss_100C_1v60 | Y | A | - | negative | 40 | 322.1 | 396.9 | 6.36 | -0.15 |
| ss_100C_1v60 | Y | B | - | negative | 2 | 59.3 | 67.7 | 8.07 | -0.51 |
| ss_100C_1v60 | Y | B | - | negative | 10 | 116.4 | 138.7 | 8.17 | -1.25 |
| ss_100C_1v60 | Y | B | - | negative | 40 | 328.1 | 401.6 | 7.98 | -0.08 |
| ff_n40C_1v95 | Y | A | - | negative | 2 | 38.1 | 27.6 | 8.75 | -2.34 |
| ff_n40C_1v95 | Y | A | - | negative | 10 | 79.3 | 57.3 | 9.10 | -1.56 |
| ff_n40C_1v95 | Y | A | - | negative | 40 | 231.0 | 163.2 | 9.62 | -1.10 |
| ff_n40C_1v95 | Y | B | - | negative | 2 | 42.8 | 28.1 | 11.35 | -2.08 |
| ff_n40C_1v95 | Y | B | - | negative | 10 | 83.4 | 57.5 | 11.50 | -1.42 |
| ff_n40C_1v95 | Y | B | - | negative | 40 | 234.8 | 163.4 | 11.83 | -1.01 |
| tt_100C_1v80 | Y | A | - | negative | 2 | 39.7 | 43.6 | 8.06 | -1.24 |
| tt_100C_1v80 | Y | A | - | negative | 10 | 81.4 | 91.8 | 8.29 | -0.26 |
| tt_100C_1v80 | Y | A | - | negative | 40 | 235.3 | 269.5 | 8.44 | -0.81 |
| tt_100C_1v80 | Y | B | - | negative | 2 | 44.3 | 45.7 | 10.41 | -1.01 |
| tt_100C_1v80 | Y | B | - | negative | 10 | 85.7 | 94.0 | 10.49 | -0.12 |
| tt_100C_1v80 | Y | B | - | negative | 40 | 239.3 | 271.6 | 10.54 | -0.74 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.2997 |
| ss_100C_1v60 | 1.4583 |
| ff_n40C_1v95 | 0.1112 |
| tt_100C_1v80 | 10.4731 |

## Devices (schematic netlist)

```
.subckt urow272__nand2_1 A B VGND VNB VPB VPWR Y
XMN0_0 Y A m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.55 nf=1 m=1
XMN0_1 m1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.55 nf=1 m=1
XMP0_0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_1 VPWR B Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
