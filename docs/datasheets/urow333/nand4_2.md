# urow333__nand4_2

![layout](img/nand4_2.svg) ![symbol](img/nand4_2.sym.svg)

Size 4.80 x 3.33 um (10 sites of urow333_site), area 15.9840 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 9.43 |
| B | input | signal | 8.64 |
| C | input | signal | 8.42 |
| D | input | signal | 7.55 |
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
| tt_025C_1v80 | Y | A | - | negative | 2 | 41.2 | 44.9 | 21.73 | -0.01 |
| tt_025C_1v80 | Y | A | - | negative | 10 | 59.5 | 69.2 | 23.47 | 0.78 |
| tt_025C_1v80 | Y | A | - | negative | 40 | 126.1 | 158.7 | 23.19 | 2.43 |
| tt_025C_1v80 | Y | B | - | negative | 2 | 47.9 | 53.3 | 29.00 | 1.31 |
| tt_025C_1v80 | Y | B | - | negative | 10 | 65.9 | 77.6 | 30.50 | 0.79 |
| tt_025C_1v80 | Y | B | - | negative | 40 | 132.3 | 166.9 | 29.86 | 3.19 |
| tt_025C_1v80 | Y | C | - | negative | 2 | 53.6 | 59.2 | 36.53 | 0.76 |
| tt_025C_1v80 | Y | C | - | negative | 10 | 71.9 | 83.6 | 37.90 | 2.20 |
| tt_025C_1v80 | Y | C | - | negative | 40 | 138.7 | 172.9 | 37.07 | 2.75 |
| tt_025C_1v80 | Y | D | - | negative | 2 | 57.0 | 61.2 | 42.54 | 1.48 |
| tt_025C_1v80 | Y | D | - | negative | 10 | 75.9 | 85.5 | 43.80 | 1.67 |
| tt_025C_1v80 | Y | D | - | negative | 40 | 143.4 | 174.7 | 42.82 | 3.18 |
| ss_100C_1v60 | Y | A | - | negative | 2 | 51.1 | 74.0 | 17.98 | -2.05 |
| ss_100C_1v60 | Y | A | - | negative | 10 | 74.3 | 115.9 | 17.41 | 5.88 |
| ss_100C_1v60 | Y | A | - | negative | 40 | 159.0 | 269.5 | 17.07 | 3.57 |
| ss_100C_1v60 | Y | B | - | negative | 2 | 59.5 | 90.7 | 23.81 | -0.21 |
| ss_100C_1v60 | Y | B | - | negative | 10 | 82.5 | 132.3 | 23.01 | 0.35 |
| ss_100C_1v60 | Y | B | - | negative | 40 | 167.2 | 285.7 | 22.50 | 3.77 |
| ss_100C_1v60 | Y | C | - | negative | 2 | 66.2 | 102.2 | 29.82 | 2.16 |
| ss_100C_1v60 | Y | C | - | negative | 10 | 89.8 | 143.9 | 28.93 | 0.77 |
| ss_100C_1v60 | Y | C | - | negative | 40 | 175.3 | 297.3 | 28.32 | 3.49 |
| ss_100C_1v60 | Y | D | - | negative | 2 | 69.6 | 106.0 | 34.48 | 2.44 |
| ss_100C_1v60 | Y | D | - | negative | 10 | 94.0 | 147.6 | 33.55 | 3.76 |
| ss_100C_1v60 | Y | D | - | negative | 40 | 180.9 | 300.9 | 32.86 | 4.23 |
| ff_n40C_1v95 | Y | A | - | negative | 2 | 36.0 | 30.7 | 24.98 | -1.63 |
| ff_n40C_1v95 | Y | A | - | negative | 10 | 52.4 | 47.0 | 25.96 | 0.09 |
| ff_n40C_1v95 | Y | A | - | negative | 40 | 112.6 | 105.8 | 28.37 | 0.26 |
| ff_n40C_1v95 | Y | B | - | negative | 2 | 41.9 | 35.2 | 33.20 | -0.19 |
| ff_n40C_1v95 | Y | B | - | negative | 10 | 58.0 | 51.6 | 33.92 | 1.14 |
| ff_n40C_1v95 | Y | B | - | negative | 40 | 117.8 | 110.4 | 35.92 | 1.04 |
| ff_n40C_1v95 | Y | C | - | negative | 2 | 47.2 | 38.2 | 41.85 | -0.88 |
| ff_n40C_1v95 | Y | C | - | negative | 10 | 63.5 | 54.5 | 42.42 | 0.56 |
| ff_n40C_1v95 | Y | C | - | negative | 40 | 123.2 | 113.2 | 44.19 | 0.56 |
| ff_n40C_1v95 | Y | D | - | negative | 2 | 50.9 | 39.1 | 48.94 | -0.04 |
| ff_n40C_1v95 | Y | D | - | negative | 10 | 67.5 | 55.2 | 49.35 | 1.28 |
| ff_n40C_1v95 | Y | D | - | negative | 40 | 127.6 | 113.9 | 50.86 | 1.05 |
| tt_100C_1v80 | Y | A | - | negative | 2 | 38.4 | 50.8 | 22.55 | 1.01 |
| tt_100C_1v80 | Y | A | - | negative | 10 | 55.5 | 79.4 | 23.91 | 2.90 |
| tt_100C_1v80 | Y | A | - | negative | 40 | 117.7 | 184.2 | 23.44 | 3.98 |
| tt_100C_1v80 | Y | B | - | negative | 2 | 44.5 | 61.0 | 30.25 | 2.30 |
| tt_100C_1v80 | Y | B | - | negative | 10 | 61.4 | 89.6 | 31.31 | 5.67 |
| tt_100C_1v80 | Y | B | - | negative | 40 | 123.5 | 194.4 | 30.53 | 4.27 |
| tt_100C_1v80 | Y | C | - | negative | 2 | 49.5 | 68.3 | 38.10 | 1.74 |
| tt_100C_1v80 | Y | C | - | negative | 10 | 66.7 | 97.0 | 39.05 | 2.52 |
| tt_100C_1v80 | Y | C | - | negative | 40 | 129.3 | 201.9 | 38.13 | 3.52 |
| tt_100C_1v80 | Y | D | - | negative | 2 | 52.1 | 70.9 | 44.35 | 2.55 |
| tt_100C_1v80 | Y | D | - | negative | 10 | 69.9 | 99.4 | 45.28 | 4.72 |
| tt_100C_1v80 | Y | D | - | negative | 40 | 133.5 | 204.2 | 44.20 | 5.21 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.4410 |
| ss_100C_1v60 | 1.5846 |
| ff_n40C_1v95 | 0.2632 |
| tt_100C_1v80 | 12.0015 |

## Devices (schematic netlist)

```
.subckt urow333__nand4_2 A B C D VGND VNB VPB VPWR Y
XMN0_0 Y A m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.825 nf=1 m=1
XMN0_1 m1 B m2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.825 nf=1 m=1
XMN0_2 m2 C m3 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.825 nf=1 m=1
XMN0_3 m3 D VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.825 nf=1 m=1
XMN0_4 Y A m4 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.825 nf=1 m=1
XMN0_5 m4 B m5 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.825 nf=1 m=1
XMN0_6 m5 C m6 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.825 nf=1 m=1
XMN0_7 m6 D VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.825 nf=1 m=1
XMP0_0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_1 VPWR B Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_2 VPWR C Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_3 VPWR D Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_4 VPWR A Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_5 VPWR B Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_6 VPWR C Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_7 VPWR D Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
