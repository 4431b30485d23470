# urow272__nor4_2

![layout](img/nor4_2.svg) ![symbol](img/nor4_2.sym.svg)

Size 4.60 x 2.72 um (10 sites of urow272_site), area 12.5120 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 5.30 |
| B | input | signal | 6.03 |
| C | input | signal | 6.68 |
| D | input | signal | 7.00 |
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
| tt_025C_1v80 | Y | A | - | negative | 2 | 165.4 | 40.6 | 32.29 | 5.46 |
| tt_025C_1v80 | Y | A | - | negative | 10 | 263.0 | 61.2 | 33.42 | 5.49 |
| tt_025C_1v80 | Y | A | - | negative | 40 | 623.5 | 132.8 | 33.20 | 5.55 |
| tt_025C_1v80 | Y | B | - | negative | 2 | 155.8 | 41.5 | 28.70 | 3.09 |
| tt_025C_1v80 | Y | B | - | negative | 10 | 253.2 | 61.3 | 29.33 | 3.15 |
| tt_025C_1v80 | Y | B | - | negative | 40 | 613.9 | 130.3 | 29.36 | 3.24 |
| tt_025C_1v80 | Y | C | - | negative | 2 | 131.6 | 39.9 | 26.27 | -3.16 |
| tt_025C_1v80 | Y | C | - | negative | 10 | 229.3 | 58.3 | 26.88 | -2.99 |
| tt_025C_1v80 | Y | C | - | negative | 40 | 589.9 | 124.9 | 26.93 | -2.81 |
| tt_025C_1v80 | Y | D | - | negative | 2 | 94.2 | 34.5 | 21.75 | -5.23 |
| tt_025C_1v80 | Y | D | - | negative | 10 | 193.2 | 52.9 | 22.63 | -4.25 |
| tt_025C_1v80 | Y | D | - | negative | 40 | 556.1 | 119.1 | 22.98 | -3.40 |
| ss_100C_1v60 | Y | A | - | negative | 2 | 228.2 | 63.6 | 26.59 | 5.59 |
| ss_100C_1v60 | Y | A | - | negative | 10 | 357.7 | 97.6 | 27.21 | 5.66 |
| ss_100C_1v60 | Y | A | - | negative | 40 | 837.7 | 213.0 | 27.06 | 5.36 |
| ss_100C_1v60 | Y | B | - | negative | 2 | 215.1 | 64.7 | 23.62 | 3.48 |
| ss_100C_1v60 | Y | B | - | negative | 10 | 344.7 | 96.7 | 23.94 | 3.55 |
| ss_100C_1v60 | Y | B | - | negative | 40 | 824.8 | 207.6 | 23.90 | 3.29 |
| ss_100C_1v60 | Y | C | - | negative | 2 | 181.5 | 60.8 | 21.55 | -1.76 |
| ss_100C_1v60 | Y | C | - | negative | 10 | 311.1 | 90.4 | 21.88 | -1.60 |
| ss_100C_1v60 | Y | C | - | negative | 40 | 791.3 | 197.9 | 21.85 | -1.83 |
| ss_100C_1v60 | Y | D | - | negative | 2 | 130.1 | 51.5 | 18.03 | -3.72 |
| ss_100C_1v60 | Y | D | - | negative | 10 | 261.7 | 80.9 | 18.53 | -2.89 |
| ss_100C_1v60 | Y | D | - | negative | 40 | 743.8 | 187.7 | 18.66 | -2.63 |
| ff_n40C_1v95 | Y | A | - | negative | 2 | 131.9 | 29.3 | 36.01 | 4.66 |
| ff_n40C_1v95 | Y | A | - | negative | 10 | 212.3 | 44.0 | 36.63 | 4.78 |
| ff_n40C_1v95 | Y | A | - | negative | 40 | 509.5 | 94.5 | 35.36 | 4.80 |
| ff_n40C_1v95 | Y | B | - | negative | 2 | 123.8 | 30.0 | 31.97 | 2.24 |
| ff_n40C_1v95 | Y | B | - | negative | 10 | 204.2 | 44.3 | 32.64 | 2.39 |
| ff_n40C_1v95 | Y | B | - | negative | 40 | 501.4 | 93.1 | 31.42 | 2.44 |
| ff_n40C_1v95 | Y | C | - | negative | 2 | 104.8 | 29.0 | 29.30 | -4.70 |
| ff_n40C_1v95 | Y | C | - | negative | 10 | 185.3 | 42.6 | 29.98 | -4.42 |
| ff_n40C_1v95 | Y | C | - | negative | 40 | 482.5 | 89.7 | 28.78 | -4.26 |
| ff_n40C_1v95 | Y | D | - | negative | 2 | 75.4 | 25.0 | 24.11 | -6.67 |
| ff_n40C_1v95 | Y | D | - | negative | 10 | 156.5 | 39.0 | 25.01 | -5.47 |
| ff_n40C_1v95 | Y | D | - | negative | 40 | 456.0 | 86.0 | 24.20 | -4.55 |
| tt_100C_1v80 | Y | A | - | negative | 2 | 156.9 | 45.2 | 34.59 | 7.17 |
| tt_100C_1v80 | Y | A | - | negative | 10 | 245.1 | 68.4 | 34.75 | 7.26 |
| tt_100C_1v80 | Y | A | - | negative | 40 | 571.1 | 147.9 | 33.81 | 7.26 |
| tt_100C_1v80 | Y | B | - | negative | 2 | 146.5 | 46.2 | 30.41 | 4.33 |
| tt_100C_1v80 | Y | B | - | negative | 10 | 234.9 | 68.2 | 30.58 | 4.43 |
| tt_100C_1v80 | Y | B | - | negative | 40 | 560.8 | 144.5 | 29.71 | 4.47 |
| tt_100C_1v80 | Y | C | - | negative | 2 | 121.7 | 43.8 | 27.39 | -2.43 |
| tt_100C_1v80 | Y | C | - | negative | 10 | 210.1 | 64.1 | 27.57 | -2.21 |
| tt_100C_1v80 | Y | C | - | negative | 40 | 536.2 | 137.8 | 26.68 | -2.08 |
| tt_100C_1v80 | Y | D | - | negative | 2 | 84.8 | 37.2 | 22.44 | -4.85 |
| tt_100C_1v80 | Y | D | - | negative | 10 | 174.0 | 57.4 | 22.80 | -3.81 |
| tt_100C_1v80 | Y | D | - | negative | 40 | 501.7 | 130.8 | 22.13 | -3.00 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.2792 |
| ss_100C_1v60 | 1.3074 |
| ff_n40C_1v95 | 0.1878 |
| tt_100C_1v80 | 7.8701 |

## Devices (schematic netlist)

```
.subckt urow272__nor4_2 A B C D VGND VNB VPB VPWR Y
XMN0_0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN0_1 Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN0_2 Y C VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN0_3 Y D VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN0_4 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN0_5 Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN0_6 Y C VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN0_7 Y D VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMP0_0 n1 D Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_1 n2 C n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_2 n3 B n2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_3 VPWR A n3 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_4 n4 D Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_5 n5 C n4 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_6 n6 B n5 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_7 VPWR A n6 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
