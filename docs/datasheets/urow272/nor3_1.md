# urow272__nor3_1

![layout](img/nor3_1.svg) ![symbol](img/nor3_1.sym.svg)

Size 2.30 x 2.72 um (5 sites of urow272_site), area 6.2560 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 3.04 |
| B | input | signal | 3.06 |
| C | input | signal | 3.10 |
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
| tt_025C_1v80 | Y | A | - | negative | 2 | 134.6 | 31.9 | 14.45 | 0.85 |
| tt_025C_1v80 | Y | A | - | negative | 10 | 278.3 | 56.0 | 14.28 | 0.91 |
| tt_025C_1v80 | Y | A | - | negative | 40 | 810.8 | 140.1 | 14.44 | 1.03 |
| tt_025C_1v80 | Y | B | - | negative | 2 | 124.2 | 31.6 | 12.50 | -0.26 |
| tt_025C_1v80 | Y | B | - | negative | 10 | 268.1 | 54.7 | 12.40 | -0.13 |
| tt_025C_1v80 | Y | B | - | negative | 40 | 800.4 | 137.2 | 12.58 | -0.06 |
| tt_025C_1v80 | Y | C | - | negative | 2 | 96.7 | 27.6 | 10.45 | -2.02 |
| tt_025C_1v80 | Y | C | - | negative | 10 | 241.4 | 50.7 | 10.44 | -1.57 |
| tt_025C_1v80 | Y | C | - | negative | 40 | 774.7 | 132.7 | 10.70 | -1.46 |
| ss_100C_1v60 | Y | A | - | negative | 2 | 183.8 | 45.8 | 11.74 | 1.22 |
| ss_100C_1v60 | Y | A | - | negative | 10 | 374.1 | 82.3 | 11.85 | 1.27 |
| ss_100C_1v60 | Y | A | - | negative | 40 | 1079.2 | 209.5 | 11.96 | 1.26 |
| ss_100C_1v60 | Y | B | - | negative | 2 | 169.5 | 45.4 | 10.18 | 0.19 |
| ss_100C_1v60 | Y | B | - | negative | 10 | 359.8 | 79.7 | 10.29 | 0.29 |
| ss_100C_1v60 | Y | B | - | negative | 40 | 1065.2 | 204.5 | 10.40 | 0.21 |
| ss_100C_1v60 | Y | C | - | negative | 2 | 131.5 | 39.6 | 8.53 | -1.37 |
| ss_100C_1v60 | Y | C | - | negative | 10 | 323.0 | 73.2 | 8.70 | -1.01 |
| ss_100C_1v60 | Y | C | - | negative | 40 | 1029.2 | 197.3 | 8.85 | -1.06 |
| ff_n40C_1v95 | Y | A | - | negative | 2 | 109.0 | 23.3 | 15.35 | -0.11 |
| ff_n40C_1v95 | Y | A | - | negative | 10 | 229.1 | 42.0 | 15.98 | 0.30 |
| ff_n40C_1v95 | Y | A | - | negative | 40 | 674.1 | 103.4 | 15.74 | 0.23 |
| ff_n40C_1v95 | Y | B | - | negative | 2 | 100.6 | 23.1 | 13.30 | -1.19 |
| ff_n40C_1v95 | Y | B | - | negative | 10 | 220.8 | 41.1 | 13.87 | -0.69 |
| ff_n40C_1v95 | Y | B | - | negative | 40 | 665.7 | 101.4 | 13.71 | -0.81 |
| ff_n40C_1v95 | Y | C | - | negative | 2 | 78.7 | 19.8 | 11.09 | -2.94 |
| ff_n40C_1v95 | Y | C | - | negative | 10 | 199.1 | 38.4 | 11.67 | -2.14 |
| ff_n40C_1v95 | Y | C | - | negative | 40 | 644.6 | 98.4 | 11.60 | -2.22 |
| tt_100C_1v80 | Y | A | - | negative | 2 | 125.9 | 34.7 | 14.43 | 1.44 |
| tt_100C_1v80 | Y | A | - | negative | 10 | 256.8 | 61.6 | 15.16 | 1.52 |
| tt_100C_1v80 | Y | A | - | negative | 40 | 739.1 | 155.0 | 14.75 | 1.62 |
| tt_100C_1v80 | Y | B | - | negative | 2 | 115.0 | 34.3 | 12.28 | 0.10 |
| tt_100C_1v80 | Y | B | - | negative | 10 | 245.8 | 59.8 | 12.98 | 0.24 |
| tt_100C_1v80 | Y | B | - | negative | 40 | 728.0 | 151.3 | 12.60 | 0.30 |
| tt_100C_1v80 | Y | C | - | negative | 2 | 88.1 | 29.5 | 10.05 | -1.80 |
| tt_100C_1v80 | Y | C | - | negative | 10 | 219.3 | 54.9 | 10.75 | -1.36 |
| tt_100C_1v80 | Y | C | - | negative | 40 | 702.2 | 146.1 | 10.43 | -1.26 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.1726 |
| ss_100C_1v60 | 0.9184 |
| ff_n40C_1v95 | 0.0883 |
| tt_100C_1v80 | 5.9178 |

## Devices (schematic netlist)

```
.subckt urow272__nor3_1 A B C VGND VNB VPB VPWR Y
XMN0_0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_1 Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_2 Y C VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMP0_0 n1 C Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_1 n2 B n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_2 VPWR A n2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
