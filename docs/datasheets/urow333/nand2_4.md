# urow333__nand2_4

![layout](img/nand2_4.svg) ![symbol](img/nand2_4.sym.svg)

Size 5.28 x 3.33 um (11 sites of urow333_site), area 17.5824 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 16.31 |
| B | input | signal | 16.12 |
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
| tt_025C_1v80 | Y | A | - | negative | 2 | 29.5 | 19.6 | 34.58 | -17.52 |
| tt_025C_1v80 | Y | A | - | negative | 10 | 39.4 | 27.1 | 35.57 | -14.70 |
| tt_025C_1v80 | Y | A | - | negative | 40 | 73.5 | 49.7 | 37.39 | -12.00 |
| tt_025C_1v80 | Y | B | - | negative | 2 | 39.1 | 24.1 | 54.45 | -15.64 |
| tt_025C_1v80 | Y | B | - | negative | 10 | 48.4 | 30.8 | 55.02 | -13.27 |
| tt_025C_1v80 | Y | B | - | negative | 40 | 82.0 | 52.9 | 55.72 | -11.18 |
| ss_100C_1v60 | Y | A | - | negative | 2 | 36.3 | 30.2 | 28.24 | -12.07 |
| ss_100C_1v60 | Y | A | - | negative | 10 | 48.4 | 40.2 | 29.19 | -9.77 |
| ss_100C_1v60 | Y | A | - | negative | 40 | 91.9 | 74.3 | 30.53 | -4.97 |
| ss_100C_1v60 | Y | B | - | negative | 2 | 47.6 | 37.3 | 44.57 | -10.52 |
| ss_100C_1v60 | Y | B | - | negative | 10 | 59.5 | 46.8 | 44.90 | -8.52 |
| ss_100C_1v60 | Y | B | - | negative | 40 | 102.7 | 80.7 | 45.31 | -3.22 |
| ff_n40C_1v95 | Y | A | - | negative | 2 | 25.7 | 12.3 | 40.73 | -21.49 |
| ff_n40C_1v95 | Y | A | - | negative | 10 | 34.8 | 18.8 | 41.15 | -17.31 |
| ff_n40C_1v95 | Y | A | - | negative | 40 | 65.3 | 36.4 | 42.72 | -15.65 |
| ff_n40C_1v95 | Y | B | - | negative | 2 | 34.7 | 15.6 | 63.00 | -19.66 |
| ff_n40C_1v95 | Y | B | - | negative | 10 | 42.9 | 21.3 | 63.21 | -15.94 |
| ff_n40C_1v95 | Y | B | - | negative | 40 | 72.7 | 38.0 | 63.76 | -14.80 |
| tt_100C_1v80 | Y | A | - | negative | 2 | 27.0 | 21.5 | 36.80 | -15.61 |
| tt_100C_1v80 | Y | A | - | negative | 10 | 36.7 | 29.6 | 37.59 | -13.36 |
| tt_100C_1v80 | Y | A | - | negative | 40 | 68.7 | 55.0 | 39.07 | -10.60 |
| tt_100C_1v80 | Y | B | - | negative | 2 | 36.2 | 26.0 | 57.52 | -13.95 |
| tt_100C_1v80 | Y | B | - | negative | 10 | 44.9 | 33.5 | 57.95 | -12.14 |
| tt_100C_1v80 | Y | B | - | negative | 40 | 76.4 | 58.7 | 58.38 | -9.81 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.2438 |
| ss_100C_1v60 | 5.8896 |
| ff_n40C_1v95 | 0.4446 |
| tt_100C_1v80 | 47.4648 |

## Devices (schematic netlist)

```
.subckt urow333__nand2_4 A B VGND VNB VPB VPWR Y
XMN0_0 Y A m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.9 nf=1 m=1
XMN0_1 m1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.9 nf=1 m=1
XMP0_0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 m=1
XMP0_1 VPWR B Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
