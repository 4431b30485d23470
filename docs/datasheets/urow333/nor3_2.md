# urow333__nor3_2

![layout](img/nor3_2.svg) ![symbol](img/nor3_2.sym.svg)

Size 3.84 x 3.33 um (8 sites of urow333_site), area 12.7872 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 6.98 |
| B | input | signal | 7.74 |
| C | input | signal | 8.57 |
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
| tt_025C_1v80 | Y | A | - | negative | 2 | 104.2 | 32.1 | 32.36 | 1.57 |
| tt_025C_1v80 | Y | A | - | negative | 10 | 161.5 | 45.2 | 33.07 | 1.39 |
| tt_025C_1v80 | Y | A | - | negative | 40 | 373.3 | 90.3 | 33.29 | 2.28 |
| tt_025C_1v80 | Y | B | - | negative | 2 | 94.4 | 31.7 | 27.94 | -1.43 |
| tt_025C_1v80 | Y | B | - | negative | 10 | 152.0 | 44.1 | 28.64 | -1.42 |
| tt_025C_1v80 | Y | B | - | negative | 40 | 363.9 | 87.3 | 28.89 | -0.40 |
| tt_025C_1v80 | Y | C | - | negative | 2 | 68.1 | 26.3 | 24.22 | -8.48 |
| tt_025C_1v80 | Y | C | - | negative | 10 | 126.0 | 39.1 | 25.02 | -7.63 |
| tt_025C_1v80 | Y | C | - | negative | 40 | 338.6 | 81.9 | 25.44 | -5.94 |
| ss_100C_1v60 | Y | A | - | negative | 2 | 141.6 | 46.4 | 27.34 | 2.55 |
| ss_100C_1v60 | Y | A | - | negative | 10 | 217.4 | 66.3 | 27.27 | 2.66 |
| ss_100C_1v60 | Y | A | - | negative | 40 | 496.9 | 134.8 | 27.43 | 2.72 |
| ss_100C_1v60 | Y | B | - | negative | 2 | 128.4 | 45.7 | 23.70 | -0.17 |
| ss_100C_1v60 | Y | B | - | negative | 10 | 204.4 | 64.1 | 23.63 | 0.06 |
| ss_100C_1v60 | Y | B | - | negative | 40 | 484.1 | 129.7 | 23.79 | 0.25 |
| ss_100C_1v60 | Y | C | - | negative | 2 | 92.2 | 38.2 | 20.61 | -6.18 |
| ss_100C_1v60 | Y | C | - | negative | 10 | 168.9 | 56.1 | 20.68 | -5.29 |
| ss_100C_1v60 | Y | C | - | negative | 40 | 449.6 | 120.9 | 20.92 | -4.55 |
| ff_n40C_1v95 | Y | A | - | negative | 2 | 83.8 | 23.3 | 37.47 | -0.35 |
| ff_n40C_1v95 | Y | A | - | negative | 10 | 131.2 | 33.6 | 36.17 | 0.98 |
| ff_n40C_1v95 | Y | A | - | negative | 40 | 306.6 | 66.7 | 37.76 | 0.48 |
| ff_n40C_1v95 | Y | B | - | negative | 2 | 75.9 | 23.0 | 32.46 | -3.31 |
| ff_n40C_1v95 | Y | B | - | negative | 10 | 123.4 | 32.9 | 31.32 | -1.89 |
| ff_n40C_1v95 | Y | B | - | negative | 40 | 299.0 | 64.8 | 32.84 | -2.16 |
| ff_n40C_1v95 | Y | C | - | negative | 2 | 55.3 | 18.7 | 28.51 | -10.97 |
| ff_n40C_1v95 | Y | C | - | negative | 10 | 102.7 | 29.1 | 27.39 | -8.60 |
| ff_n40C_1v95 | Y | C | - | negative | 40 | 278.7 | 61.2 | 29.03 | -8.13 |
| tt_100C_1v80 | Y | A | - | negative | 2 | 98.3 | 35.3 | 35.62 | 3.03 |
| tt_100C_1v80 | Y | A | - | negative | 10 | 150.7 | 49.8 | 36.02 | 3.12 |
| tt_100C_1v80 | Y | A | - | negative | 40 | 343.8 | 100.0 | 35.54 | 3.23 |
| tt_100C_1v80 | Y | B | - | negative | 2 | 88.0 | 34.7 | 30.38 | -0.53 |
| tt_100C_1v80 | Y | B | - | negative | 10 | 140.5 | 48.2 | 30.79 | -0.28 |
| tt_100C_1v80 | Y | B | - | negative | 40 | 333.6 | 96.2 | 30.41 | 0.00 |
| tt_100C_1v80 | Y | C | - | negative | 2 | 62.3 | 28.3 | 26.06 | -7.94 |
| tt_100C_1v80 | Y | C | - | negative | 10 | 114.8 | 42.2 | 26.51 | -6.94 |
| tt_100C_1v80 | Y | C | - | negative | 40 | 308.7 | 89.8 | 26.32 | -5.96 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.3569 |
| ss_100C_1v60 | 1.8254 |
| ff_n40C_1v95 | 0.1796 |
| tt_100C_1v80 | 13.2040 |

## Devices (schematic netlist)

```
.subckt urow333__nor3_2 A B C VGND VNB VPB VPWR Y
XMN0_0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN0_1 Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN0_2 Y C VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN0_3 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN0_4 Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN0_5 Y C VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMP0_0 n1 C Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_1 n2 B n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_2 VPWR A n2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_3 n3 C Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_4 n4 B n3 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_5 VPWR A n4 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
