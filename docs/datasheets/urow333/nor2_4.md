# urow333__nor2_4

![layout](img/nor2_4.svg) ![symbol](img/nor2_4.sym.svg)

Size 4.80 x 3.33 um (10 sites of urow333_site), area 15.9840 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 15.54 |
| B | input | signal | 15.53 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Y | output | signal |  |

## Function

- Y = (!A&!B)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | Y | A | - | negative | 2 | 55.6 | 19.2 | 45.81 | -11.33 |
| tt_025C_1v80 | Y | A | - | negative | 10 | 74.6 | 24.4 | 53.93 | -10.74 |
| tt_025C_1v80 | Y | A | - | negative | 40 | 144.7 | 39.9 | 54.68 | -9.67 |
| tt_025C_1v80 | Y | B | - | negative | 2 | 41.6 | 15.0 | 35.12 | -17.46 |
| tt_025C_1v80 | Y | B | - | negative | 10 | 60.4 | 20.9 | 42.61 | -15.60 |
| tt_025C_1v80 | Y | B | - | negative | 40 | 130.7 | 36.8 | 43.38 | -12.64 |
| ss_100C_1v60 | Y | A | - | negative | 2 | 72.7 | 27.7 | 42.30 | -5.05 |
| ss_100C_1v60 | Y | A | - | negative | 10 | 97.9 | 34.2 | 44.30 | -6.68 |
| ss_100C_1v60 | Y | A | - | negative | 40 | 189.7 | 55.1 | 43.68 | -4.26 |
| ss_100C_1v60 | Y | B | - | negative | 2 | 53.3 | 23.1 | 32.81 | -11.49 |
| ss_100C_1v60 | Y | B | - | negative | 10 | 78.6 | 29.9 | 35.11 | -11.68 |
| ss_100C_1v60 | Y | B | - | negative | 40 | 171.0 | 50.6 | 34.72 | -8.85 |
| ff_n40C_1v95 | Y | A | - | negative | 2 | 46.5 | 12.7 | 56.59 | -15.92 |
| ff_n40C_1v95 | Y | A | - | negative | 10 | 62.6 | 17.4 | 58.95 | -16.43 |
| ff_n40C_1v95 | Y | A | - | negative | 40 | 121.9 | 30.3 | 59.32 | -16.04 |
| ff_n40C_1v95 | Y | B | - | negative | 2 | 35.4 | 9.0 | 45.30 | -20.89 |
| ff_n40C_1v95 | Y | B | - | negative | 10 | 51.1 | 14.4 | 46.84 | -19.98 |
| ff_n40C_1v95 | Y | B | - | negative | 40 | 110.0 | 28.0 | 47.10 | -17.44 |
| tt_100C_1v80 | Y | A | - | negative | 2 | 51.8 | 20.7 | 52.33 | -9.56 |
| tt_100C_1v80 | Y | A | - | negative | 10 | 69.4 | 26.2 | 56.06 | -8.29 |
| tt_100C_1v80 | Y | A | - | negative | 40 | 134.0 | 43.1 | 55.44 | -10.20 |
| tt_100C_1v80 | Y | B | - | negative | 2 | 38.6 | 16.1 | 39.96 | -16.37 |
| tt_100C_1v80 | Y | B | - | negative | 10 | 55.8 | 22.3 | 43.62 | -13.70 |
| tt_100C_1v80 | Y | B | - | negative | 40 | 120.2 | 39.5 | 43.16 | -13.33 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.9121 |
| ss_100C_1v60 | 4.9441 |
| ff_n40C_1v95 | 0.3266 |
| tt_100C_1v80 | 37.9953 |

## Devices (schematic netlist)

```
.subckt urow333__nor2_4 A B VGND VNB VPB VPWR Y
XMN0_0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.9 nf=1 m=1
XMN0_1 Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.9 nf=1 m=1
XMP0_0 n1 B Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 m=1
XMP0_1 VPWR A n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
