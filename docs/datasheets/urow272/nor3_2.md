# urow272__nor3_2

![layout](img/nor3_2.svg) ![symbol](img/nor3_2.sym.svg)

Size 3.68 x 2.72 um (8 sites of urow272_site), area 10.0096 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 5.08 |
| B | input | signal | 5.85 |
| C | input | signal | 6.57 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Y | output | signal |  |

## Function

- Y = (!A&!B&!C)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | Y | A | - | negative | 2 | 107.5 | 38.7 | 24.84 | 1.44 |
| tt_025C_1v80 | Y | A | - | negative | 10 | 179.7 | 58.6 | 26.09 | 2.02 |
| tt_025C_1v80 | Y | A | - | negative | 40 | 446.4 | 127.7 | 25.51 | 1.64 |
| tt_025C_1v80 | Y | B | - | negative | 2 | 97.8 | 38.0 | 21.44 | -1.17 |
| tt_025C_1v80 | Y | B | - | negative | 10 | 170.1 | 56.5 | 22.62 | -0.39 |
| tt_025C_1v80 | Y | B | - | negative | 40 | 437.1 | 123.2 | 22.17 | -0.69 |
| tt_025C_1v80 | Y | C | - | negative | 2 | 70.8 | 31.3 | 18.64 | -7.24 |
| tt_025C_1v80 | Y | C | - | negative | 10 | 143.6 | 50.0 | 19.94 | -5.80 |
| tt_025C_1v80 | Y | C | - | negative | 40 | 411.3 | 116.1 | 19.68 | -5.51 |
| ss_100C_1v60 | Y | A | - | negative | 2 | 145.8 | 60.0 | 21.85 | 2.24 |
| ss_100C_1v60 | Y | A | - | negative | 10 | 241.3 | 92.3 | 21.33 | 2.31 |
| ss_100C_1v60 | Y | A | - | negative | 40 | 594.4 | 203.4 | 21.47 | 2.34 |
| ss_100C_1v60 | Y | B | - | negative | 2 | 132.7 | 57.8 | 19.01 | -0.12 |
| ss_100C_1v60 | Y | B | - | negative | 10 | 228.3 | 87.6 | 18.47 | 0.08 |
| ss_100C_1v60 | Y | B | - | negative | 40 | 581.4 | 195.1 | 18.63 | 0.19 |
| ss_100C_1v60 | Y | C | - | negative | 2 | 95.4 | 46.8 | 16.72 | -5.24 |
| ss_100C_1v60 | Y | C | - | negative | 10 | 191.9 | 76.0 | 16.27 | -4.49 |
| ss_100C_1v60 | Y | C | - | negative | 40 | 546.0 | 182.8 | 16.52 | -3.95 |
| ff_n40C_1v95 | Y | A | - | negative | 2 | 87.6 | 27.9 | 29.41 | 1.21 |
| ff_n40C_1v95 | Y | A | - | negative | 10 | 147.8 | 42.4 | 29.38 | 0.30 |
| ff_n40C_1v95 | Y | A | - | negative | 40 | 370.9 | 91.3 | 30.27 | 0.67 |
| ff_n40C_1v95 | Y | B | - | negative | 2 | 79.5 | 27.5 | 25.53 | -1.61 |
| ff_n40C_1v95 | Y | B | - | negative | 10 | 139.9 | 41.3 | 25.57 | -2.15 |
| ff_n40C_1v95 | Y | B | - | negative | 40 | 363.2 | 88.5 | 26.29 | -1.66 |
| ff_n40C_1v95 | Y | C | - | negative | 2 | 58.0 | 22.5 | 22.51 | -8.20 |
| ff_n40C_1v95 | Y | C | - | negative | 10 | 118.5 | 36.8 | 22.59 | -8.00 |
| ff_n40C_1v95 | Y | C | - | negative | 40 | 342.1 | 83.9 | 23.50 | -6.88 |
| tt_100C_1v80 | Y | A | - | negative | 2 | 101.0 | 42.9 | 26.45 | 2.61 |
| tt_100C_1v80 | Y | A | - | negative | 10 | 166.5 | 65.1 | 26.50 | 2.72 |
| tt_100C_1v80 | Y | A | - | negative | 40 | 408.4 | 141.5 | 25.68 | 2.82 |
| tt_100C_1v80 | Y | B | - | negative | 2 | 90.6 | 41.6 | 22.45 | -0.47 |
| tt_100C_1v80 | Y | B | - | negative | 10 | 156.4 | 62.1 | 22.55 | -0.20 |
| tt_100C_1v80 | Y | B | - | negative | 40 | 398.5 | 135.9 | 21.83 | 0.03 |
| tt_100C_1v80 | Y | C | - | negative | 2 | 64.2 | 33.8 | 19.20 | -6.82 |
| tt_100C_1v80 | Y | C | - | negative | 10 | 130.1 | 54.2 | 19.34 | -5.86 |
| tt_100C_1v80 | Y | C | - | negative | 40 | 372.5 | 127.5 | 18.74 | -5.08 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.3397 |
| ss_100C_1v60 | 1.8242 |
| ff_n40C_1v95 | 0.1713 |
| tt_100C_1v80 | 11.7858 |

## Devices (schematic netlist)

```
.subckt urow272__nor3_2 A B C VGND VNB VPB VPWR Y
XMN0_0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN0_1 Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN0_2 Y C VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN0_3 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN0_4 Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN0_5 Y C VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMP0_0 n1 C Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_1 n2 B n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_2 VPWR A n2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_3 n3 C Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_4 n4 B n3 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_5 VPWR A n4 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
