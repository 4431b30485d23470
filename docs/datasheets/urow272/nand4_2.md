# urow272__nand4_2

![layout](img/nand4_2.svg) ![symbol](img/nand4_2.sym.svg)

Size 4.60 x 2.72 um (10 sites of urow272_site), area 12.5120 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 7.48 |
| B | input | signal | 6.82 |
| C | input | signal | 6.57 |
| D | input | signal | 5.69 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Y | output | signal |  |

## Function

- Y = (!A) | (!B) | (!C) | (!D)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | Y | A | - | negative | 2 | 42.5 | 56.3 | 17.03 | 0.95 |
| tt_025C_1v80 | Y | A | - | negative | 10 | 65.2 | 94.3 | 17.68 | 1.42 |
| tt_025C_1v80 | Y | A | - | negative | 40 | 148.5 | 234.0 | 18.72 | 3.01 |
| tt_025C_1v80 | Y | B | - | negative | 2 | 47.7 | 64.8 | 21.66 | 1.84 |
| tt_025C_1v80 | Y | B | - | negative | 10 | 70.3 | 102.6 | 22.12 | 2.10 |
| tt_025C_1v80 | Y | B | - | negative | 40 | 153.4 | 242.1 | 22.97 | 3.46 |
| tt_025C_1v80 | Y | C | - | negative | 2 | 52.5 | 71.1 | 26.75 | 1.27 |
| tt_025C_1v80 | Y | C | - | negative | 10 | 75.4 | 109.1 | 27.12 | 1.63 |
| tt_025C_1v80 | Y | C | - | negative | 40 | 159.0 | 248.7 | 27.87 | 3.07 |
| tt_025C_1v80 | Y | D | - | negative | 2 | 54.9 | 72.7 | 30.51 | 1.96 |
| tt_025C_1v80 | Y | D | - | negative | 10 | 78.4 | 110.6 | 30.80 | 2.17 |
| tt_025C_1v80 | Y | D | - | negative | 40 | 162.7 | 250.1 | 31.45 | 3.51 |
| ss_100C_1v60 | Y | A | - | negative | 2 | 52.5 | 98.7 | 13.93 | -1.30 |
| ss_100C_1v60 | Y | A | - | negative | 10 | 81.3 | 167.2 | 14.49 | 1.07 |
| ss_100C_1v60 | Y | A | - | negative | 40 | 187.6 | 419.4 | 14.85 | 4.67 |
| ss_100C_1v60 | Y | B | - | negative | 2 | 59.1 | 116.4 | 17.60 | 1.09 |
| ss_100C_1v60 | Y | B | - | negative | 10 | 87.9 | 184.5 | 18.09 | 2.51 |
| ss_100C_1v60 | Y | B | - | negative | 40 | 194.1 | 436.2 | 18.29 | 4.65 |
| ss_100C_1v60 | Y | C | - | negative | 2 | 64.7 | 129.2 | 21.65 | 1.39 |
| ss_100C_1v60 | Y | C | - | negative | 10 | 94.1 | 197.5 | 22.10 | 1.95 |
| ss_100C_1v60 | Y | C | - | negative | 40 | 201.1 | 449.5 | 22.23 | 3.98 |
| ss_100C_1v60 | Y | D | - | negative | 2 | 66.6 | 132.5 | 24.51 | -0.66 |
| ss_100C_1v60 | Y | D | - | negative | 10 | 97.1 | 200.7 | 24.94 | 3.33 |
| ss_100C_1v60 | Y | D | - | negative | 40 | 205.5 | 452.5 | 25.03 | 4.15 |
| ff_n40C_1v95 | Y | A | - | negative | 2 | 37.6 | 37.6 | 19.61 | -0.53 |
| ff_n40C_1v95 | Y | A | - | negative | 10 | 58.4 | 61.9 | 20.08 | 0.98 |
| ff_n40C_1v95 | Y | A | - | negative | 40 | 135.0 | 151.2 | 20.76 | 1.49 |
| ff_n40C_1v95 | Y | B | - | negative | 2 | 42.4 | 41.7 | 24.88 | 0.43 |
| ff_n40C_1v95 | Y | B | - | negative | 10 | 62.9 | 66.1 | 25.17 | 1.70 |
| ff_n40C_1v95 | Y | B | - | negative | 40 | 139.2 | 155.3 | 25.58 | 2.02 |
| ff_n40C_1v95 | Y | C | - | negative | 2 | 46.9 | 44.7 | 30.70 | -0.25 |
| ff_n40C_1v95 | Y | C | - | negative | 10 | 67.6 | 69.1 | 30.90 | 1.13 |
| ff_n40C_1v95 | Y | C | - | negative | 40 | 144.0 | 158.3 | 31.18 | 1.61 |
| ff_n40C_1v95 | Y | D | - | negative | 2 | 49.7 | 45.2 | 35.13 | 0.57 |
| ff_n40C_1v95 | Y | D | - | negative | 10 | 70.8 | 69.4 | 35.20 | 1.81 |
| ff_n40C_1v95 | Y | D | - | negative | 40 | 147.4 | 158.6 | 35.31 | 2.14 |
| tt_100C_1v80 | Y | A | - | negative | 2 | 39.3 | 64.2 | 18.02 | 1.25 |
| tt_100C_1v80 | Y | A | - | negative | 10 | 60.3 | 108.5 | 17.23 | 3.21 |
| tt_100C_1v80 | Y | A | - | negative | 40 | 137.5 | 271.3 | 17.48 | 4.02 |
| tt_100C_1v80 | Y | B | - | negative | 2 | 44.1 | 74.4 | 22.78 | -1.62 |
| tt_100C_1v80 | Y | B | - | negative | 10 | 64.9 | 118.7 | 21.95 | 4.86 |
| tt_100C_1v80 | Y | B | - | negative | 40 | 141.9 | 281.5 | 22.02 | 5.28 |
| tt_100C_1v80 | Y | C | - | negative | 2 | 48.2 | 82.4 | 28.10 | 2.96 |
| tt_100C_1v80 | Y | C | - | negative | 10 | 69.4 | 126.7 | 27.21 | 6.50 |
| tt_100C_1v80 | Y | C | - | negative | 40 | 147.0 | 289.8 | 27.18 | 4.32 |
| tt_100C_1v80 | Y | D | - | negative | 2 | 49.8 | 84.5 | 32.03 | 2.17 |
| tt_100C_1v80 | Y | D | - | negative | 10 | 71.8 | 128.7 | 31.04 | 1.48 |
| tt_100C_1v80 | Y | D | - | negative | 40 | 150.3 | 291.7 | 30.98 | 4.21 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.3725 |
| ss_100C_1v60 | 1.5230 |
| ff_n40C_1v95 | 0.1957 |
| tt_100C_1v80 | 10.5604 |

## Devices (schematic netlist)

```
.subckt urow272__nand4_2 A B C D VGND VNB VPB VPWR Y
XMN0_0 Y A m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.55 nf=1 m=1
XMN0_1 m1 B m2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.55 nf=1 m=1
XMN0_2 m2 C m3 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.55 nf=1 m=1
XMN0_3 m3 D VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.55 nf=1 m=1
XMN0_4 Y A m4 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.55 nf=1 m=1
XMN0_5 m4 B m5 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.55 nf=1 m=1
XMN0_6 m5 C m6 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.55 nf=1 m=1
XMN0_7 m6 D VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.55 nf=1 m=1
XMP0_0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_1 VPWR B Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_2 VPWR C Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_3 VPWR D Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_4 VPWR A Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_5 VPWR B Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_6 VPWR C Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_7 VPWR D Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
