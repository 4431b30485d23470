# urow333__nor4_2

![layout](img/nor4_2.svg) ![symbol](img/nor4_2.sym.svg)

Size 4.80 x 3.33 um (10 sites of urow333_site), area 15.9840 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 6.91 |
| B | input | signal | 7.64 |
| C | input | signal | 8.31 |
| D | input | signal | 8.63 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Y | output | signal |  |

## Function

- Y = (!A&!B&!C&!D)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | Y | A | - | negative | 2 | 160.8 | 33.5 | 40.83 | 6.55 |
| tt_025C_1v80 | Y | A | - | negative | 10 | 238.3 | 46.9 | 41.12 | 6.60 |
| tt_025C_1v80 | Y | A | - | negative | 40 | 524.3 | 93.5 | 41.60 | 6.66 |
| tt_025C_1v80 | Y | B | - | negative | 2 | 151.5 | 34.4 | 36.37 | 3.85 |
| tt_025C_1v80 | Y | B | - | negative | 10 | 228.9 | 47.4 | 36.64 | 3.93 |
| tt_025C_1v80 | Y | B | - | negative | 40 | 515.0 | 92.4 | 36.92 | 4.02 |
| tt_025C_1v80 | Y | C | - | negative | 2 | 128.0 | 33.5 | 32.96 | -3.23 |
| tt_025C_1v80 | Y | C | - | negative | 10 | 205.6 | 45.7 | 33.25 | -3.02 |
| tt_025C_1v80 | Y | C | - | negative | 40 | 491.6 | 88.9 | 33.68 | -2.80 |
| tt_025C_1v80 | Y | D | - | negative | 2 | 89.2 | 28.7 | 27.35 | -6.37 |
| tt_025C_1v80 | Y | D | - | negative | 10 | 167.6 | 41.2 | 27.84 | -5.32 |
| tt_025C_1v80 | Y | D | - | negative | 40 | 455.7 | 84.0 | 28.59 | -4.33 |
| ss_100C_1v60 | Y | A | - | negative | 2 | 222.4 | 48.5 | 33.74 | 6.72 |
| ss_100C_1v60 | Y | A | - | negative | 10 | 325.2 | 69.2 | 33.41 | 6.77 |
| ss_100C_1v60 | Y | A | - | negative | 40 | 704.8 | 140.4 | 33.78 | 6.84 |
| ss_100C_1v60 | Y | B | - | negative | 2 | 209.8 | 49.9 | 30.08 | 4.29 |
| ss_100C_1v60 | Y | B | - | negative | 10 | 312.6 | 69.7 | 29.94 | 4.37 |
| ss_100C_1v60 | Y | B | - | negative | 40 | 692.4 | 138.2 | 30.27 | 4.46 |
| ss_100C_1v60 | Y | C | - | negative | 2 | 177.3 | 48.3 | 27.23 | -1.66 |
| ss_100C_1v60 | Y | C | - | negative | 10 | 280.2 | 66.5 | 27.11 | -1.50 |
| ss_100C_1v60 | Y | C | - | negative | 40 | 660.0 | 132.0 | 27.45 | -1.32 |
| ss_100C_1v60 | Y | D | - | negative | 2 | 123.7 | 41.4 | 22.79 | -4.55 |
| ss_100C_1v60 | Y | D | - | negative | 10 | 228.0 | 59.3 | 22.82 | -3.70 |
| ss_100C_1v60 | Y | D | - | negative | 40 | 609.9 | 124.2 | 23.37 | -2.91 |
| ff_n40C_1v95 | Y | A | - | negative | 2 | 126.7 | 24.6 | 46.46 | 5.55 |
| ff_n40C_1v95 | Y | A | - | negative | 10 | 190.0 | 34.8 | 46.25 | 5.66 |
| ff_n40C_1v95 | Y | A | - | negative | 40 | 423.8 | 68.8 | 46.79 | 5.75 |
| ff_n40C_1v95 | Y | B | - | negative | 2 | 119.1 | 25.2 | 41.40 | 2.80 |
| ff_n40C_1v95 | Y | B | - | negative | 10 | 182.3 | 35.2 | 41.24 | 2.94 |
| ff_n40C_1v95 | Y | B | - | negative | 40 | 416.1 | 68.2 | 41.78 | 3.07 |
| ff_n40C_1v95 | Y | C | - | negative | 2 | 100.6 | 24.4 | 37.54 | -4.98 |
| ff_n40C_1v95 | Y | C | - | negative | 10 | 164.0 | 34.1 | 37.49 | -4.70 |
| ff_n40C_1v95 | Y | C | - | negative | 40 | 398.0 | 65.9 | 38.06 | -4.43 |
| ff_n40C_1v95 | Y | D | - | negative | 2 | 70.7 | 20.7 | 31.24 | -8.05 |
| ff_n40C_1v95 | Y | D | - | negative | 10 | 134.1 | 30.8 | 31.29 | -6.84 |
| ff_n40C_1v95 | Y | D | - | negative | 40 | 369.5 | 62.7 | 32.22 | -5.70 |
| tt_100C_1v80 | Y | A | - | negative | 2 | 153.3 | 36.9 | 43.74 | 8.65 |
| tt_100C_1v80 | Y | A | - | negative | 10 | 223.8 | 51.8 | 44.01 | 8.74 |
| tt_100C_1v80 | Y | A | - | negative | 40 | 483.4 | 104.1 | 44.48 | 8.78 |
| tt_100C_1v80 | Y | B | - | negative | 2 | 143.2 | 37.9 | 38.53 | 5.37 |
| tt_100C_1v80 | Y | B | - | negative | 10 | 213.9 | 52.3 | 38.80 | 5.46 |
| tt_100C_1v80 | Y | B | - | negative | 40 | 473.4 | 102.5 | 39.56 | 5.56 |
| tt_100C_1v80 | Y | C | - | negative | 2 | 119.0 | 36.7 | 34.39 | -2.31 |
| tt_100C_1v80 | Y | C | - | negative | 10 | 189.6 | 50.0 | 34.68 | -2.09 |
| tt_100C_1v80 | Y | C | - | negative | 40 | 449.7 | 98.0 | 35.47 | -1.87 |
| tt_100C_1v80 | Y | D | - | negative | 2 | 80.8 | 30.9 | 28.23 | -5.88 |
| tt_100C_1v80 | Y | D | - | negative | 10 | 151.6 | 44.6 | 28.66 | -4.85 |
| tt_100C_1v80 | Y | D | - | negative | 40 | 412.8 | 92.1 | 29.66 | -3.85 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.2893 |
| ss_100C_1v60 | 1.3011 |
| ff_n40C_1v95 | 0.1925 |
| tt_100C_1v80 | 8.7619 |

## Devices (schematic netlist)

```
.subckt urow333__nor4_2 A B C D VGND VNB VPB VPWR Y
XMN0_0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN0_1 Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN0_2 Y C VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN0_3 Y D VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN0_4 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN0_5 Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN0_6 Y C VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN0_7 Y D VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMP0_0 n1 D Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_1 n2 C n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_2 n3 B n2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_3 VPWR A n3 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_4 n4 D Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_5 n5 C n4 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_6 n6 B n5 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_7 VPWR A n6 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
