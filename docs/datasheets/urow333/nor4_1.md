# urow333__nor4_1

![layout](img/nor4_1.svg) ![symbol](img/nor4_1.sym.svg)

Size 2.88 x 3.33 um (6 sites of urow333_site), area 9.5904 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 3.51 |
| B | input | signal | 3.52 |
| C | input | signal | 3.52 |
| D | input | signal | 3.57 |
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
| tt_025C_1v80 | Y | A | - | negative | 2 | 182.3 | 37.3 | 20.46 | 3.47 |
| tt_025C_1v80 | Y | A | - | negative | 10 | 336.1 | 63.1 | 20.81 | 3.52 |
| tt_025C_1v80 | Y | A | - | negative | 40 | 904.6 | 152.6 | 21.46 | 3.64 |
| tt_025C_1v80 | Y | B | - | negative | 2 | 172.8 | 38.1 | 18.14 | 2.27 |
| tt_025C_1v80 | Y | B | - | negative | 10 | 326.6 | 63.0 | 18.48 | 2.33 |
| tt_025C_1v80 | Y | B | - | negative | 40 | 895.2 | 150.2 | 19.08 | 2.40 |
| tt_025C_1v80 | Y | C | - | negative | 2 | 148.8 | 36.8 | 15.81 | -0.13 |
| tt_025C_1v80 | Y | C | - | negative | 10 | 302.5 | 60.4 | 16.14 | 0.00 |
| tt_025C_1v80 | Y | C | - | negative | 40 | 871.0 | 145.7 | 16.75 | 0.09 |
| tt_025C_1v80 | Y | D | - | negative | 2 | 106.7 | 31.5 | 13.30 | -2.38 |
| tt_025C_1v80 | Y | D | - | negative | 10 | 261.3 | 55.0 | 13.71 | -1.86 |
| tt_025C_1v80 | Y | D | - | negative | 40 | 830.9 | 139.8 | 14.39 | -1.70 |
| ss_100C_1v60 | Y | A | - | negative | 2 | 251.9 | 54.5 | 16.98 | 3.54 |
| ss_100C_1v60 | Y | A | - | negative | 10 | 455.7 | 94.3 | 16.76 | 3.57 |
| ss_100C_1v60 | Y | A | - | negative | 40 | 1211.5 | 230.2 | 17.15 | 3.58 |
| ss_100C_1v60 | Y | B | - | negative | 2 | 239.0 | 55.6 | 15.09 | 2.43 |
| ss_100C_1v60 | Y | B | - | negative | 10 | 443.0 | 93.7 | 14.88 | 2.47 |
| ss_100C_1v60 | Y | B | - | negative | 40 | 1198.8 | 226.0 | 15.25 | 2.46 |
| ss_100C_1v60 | Y | C | - | negative | 2 | 205.6 | 53.3 | 13.16 | 0.36 |
| ss_100C_1v60 | Y | C | - | negative | 10 | 409.5 | 88.9 | 12.97 | 0.44 |
| ss_100C_1v60 | Y | C | - | negative | 40 | 1165.5 | 218.5 | 13.33 | 0.46 |
| ss_100C_1v60 | Y | D | - | negative | 2 | 146.8 | 45.2 | 11.12 | -1.61 |
| ss_100C_1v60 | Y | D | - | negative | 10 | 352.0 | 80.1 | 11.00 | -1.22 |
| ss_100C_1v60 | Y | D | - | negative | 40 | 1108.8 | 209.0 | 11.40 | -1.12 |
| ff_n40C_1v95 | Y | A | - | negative | 2 | 143.8 | 27.5 | 22.87 | 3.00 |
| ff_n40C_1v95 | Y | A | - | negative | 10 | 269.6 | 46.7 | 23.13 | 3.06 |
| ff_n40C_1v95 | Y | A | - | negative | 40 | 734.4 | 111.8 | 23.71 | 3.22 |
| ff_n40C_1v95 | Y | B | - | negative | 2 | 135.9 | 28.0 | 20.27 | 1.81 |
| ff_n40C_1v95 | Y | B | - | negative | 10 | 261.7 | 46.7 | 20.52 | 1.88 |
| ff_n40C_1v95 | Y | B | - | negative | 40 | 726.5 | 110.4 | 21.07 | 1.97 |
| ff_n40C_1v95 | Y | C | - | negative | 2 | 117.2 | 27.1 | 17.66 | -0.75 |
| ff_n40C_1v95 | Y | C | - | negative | 10 | 242.9 | 45.1 | 17.91 | -0.59 |
| ff_n40C_1v95 | Y | C | - | negative | 40 | 707.8 | 107.4 | 18.44 | -0.49 |
| ff_n40C_1v95 | Y | D | - | negative | 2 | 84.7 | 22.9 | 14.88 | -3.11 |
| ff_n40C_1v95 | Y | D | - | negative | 10 | 210.6 | 41.4 | 15.16 | -2.52 |
| ff_n40C_1v95 | Y | D | - | negative | 40 | 676.3 | 103.3 | 15.75 | -2.33 |
| tt_100C_1v80 | Y | A | - | negative | 2 | 173.1 | 41.1 | 21.93 | 4.53 |
| tt_100C_1v80 | Y | A | - | negative | 10 | 312.8 | 70.1 | 22.08 | 4.60 |
| tt_100C_1v80 | Y | A | - | negative | 40 | 828.9 | 169.8 | 22.08 | 5.10 |
| tt_100C_1v80 | Y | B | - | negative | 2 | 162.9 | 42.0 | 19.25 | 3.02 |
| tt_100C_1v80 | Y | B | - | negative | 10 | 302.7 | 69.9 | 19.40 | 3.10 |
| tt_100C_1v80 | Y | B | - | negative | 40 | 818.8 | 166.7 | 19.42 | 3.51 |
| tt_100C_1v80 | Y | C | - | negative | 2 | 138.0 | 40.3 | 16.55 | 0.32 |
| tt_100C_1v80 | Y | C | - | negative | 10 | 277.9 | 66.4 | 16.71 | 0.47 |
| tt_100C_1v80 | Y | C | - | negative | 40 | 794.0 | 161.1 | 16.72 | 0.96 |
| tt_100C_1v80 | Y | D | - | negative | 2 | 96.4 | 33.9 | 13.74 | -2.14 |
| tt_100C_1v80 | Y | D | - | negative | 10 | 236.5 | 59.8 | 13.94 | -1.61 |
| tt_100C_1v80 | Y | D | - | negative | 40 | 753.2 | 154.1 | 14.01 | -1.03 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.1464 |
| ss_100C_1v60 | 0.6521 |
| ff_n40C_1v95 | 0.0983 |
| tt_100C_1v80 | 4.3829 |

## Devices (schematic netlist)

```
.subckt urow333__nor4_1 A B C D VGND VNB VPB VPWR Y
XMN0_0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN0_1 Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN0_2 Y C VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN0_3 Y D VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMP0_0 n1 D Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_1 n2 C n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_2 n3 B n2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_3 VPWR A n3 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
