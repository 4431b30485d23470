# urow272__nand3_2

![layout](img/nand3_2.svg) ![symbol](img/nand3_2.sym.svg)

Size 3.68 x 2.72 um (8 sites of urow272_site), area 10.0096 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 6.93 |
| B | input | signal | 6.54 |
| C | input | signal | 5.68 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Y | output | signal |  |

## Function

- Y = (!A) | (!B) | (!C)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | Y | A | - | negative | 2 | 39.3 | 47.7 | 16.46 | -1.65 |
| tt_025C_1v80 | Y | A | - | negative | 10 | 62.0 | 80.7 | 16.17 | -1.63 |
| tt_025C_1v80 | Y | A | - | negative | 40 | 145.4 | 201.7 | 16.66 | -0.31 |
| tt_025C_1v80 | Y | B | - | negative | 2 | 44.3 | 53.5 | 21.06 | -1.36 |
| tt_025C_1v80 | Y | B | - | negative | 10 | 66.8 | 86.4 | 20.55 | -1.56 |
| tt_025C_1v80 | Y | B | - | negative | 40 | 150.0 | 207.5 | 20.86 | -0.30 |
| tt_025C_1v80 | Y | C | - | negative | 2 | 47.3 | 54.8 | 24.53 | -0.74 |
| tt_025C_1v80 | Y | C | - | negative | 10 | 70.1 | 87.6 | 23.89 | -0.86 |
| tt_025C_1v80 | Y | C | - | negative | 40 | 153.6 | 208.6 | 24.02 | 0.21 |
| ss_100C_1v60 | Y | A | - | negative | 2 | 48.3 | 81.2 | 12.56 | -1.14 |
| ss_100C_1v60 | Y | A | - | negative | 10 | 77.2 | 140.1 | 11.94 | 3.69 |
| ss_100C_1v60 | Y | A | - | negative | 40 | 183.4 | 356.4 | 12.88 | 1.71 |
| ss_100C_1v60 | Y | B | - | negative | 2 | 54.6 | 93.8 | 16.18 | -1.38 |
| ss_100C_1v60 | Y | B | - | negative | 10 | 83.4 | 152.6 | 15.44 | 1.50 |
| ss_100C_1v60 | Y | B | - | negative | 40 | 189.7 | 368.8 | 16.29 | 1.54 |
| ss_100C_1v60 | Y | C | - | negative | 2 | 57.7 | 97.5 | 18.87 | 1.18 |
| ss_100C_1v60 | Y | C | - | negative | 10 | 87.1 | 156.1 | 18.06 | 4.04 |
| ss_100C_1v60 | Y | C | - | negative | 40 | 194.1 | 372.2 | 18.81 | 2.25 |
| ff_n40C_1v95 | Y | A | - | negative | 2 | 34.7 | 32.4 | 18.06 | -4.72 |
| ff_n40C_1v95 | Y | A | - | negative | 10 | 55.6 | 54.2 | 18.67 | -3.25 |
| ff_n40C_1v95 | Y | A | - | negative | 40 | 131.9 | 132.7 | 19.34 | 0.94 |
| ff_n40C_1v95 | Y | B | - | negative | 2 | 39.3 | 34.9 | 23.24 | -4.46 |
| ff_n40C_1v95 | Y | B | - | negative | 10 | 59.9 | 56.7 | 23.66 | -3.11 |
| ff_n40C_1v95 | Y | B | - | negative | 40 | 135.9 | 135.4 | 24.10 | 1.01 |
| ff_n40C_1v95 | Y | C | - | negative | 2 | 42.5 | 34.8 | 27.32 | -3.75 |
| ff_n40C_1v95 | Y | C | - | negative | 10 | 63.1 | 56.4 | 27.55 | -2.56 |
| ff_n40C_1v95 | Y | C | - | negative | 40 | 139.0 | 134.9 | 27.73 | 1.43 |
| tt_100C_1v80 | Y | A | - | negative | 2 | 36.2 | 53.5 | 16.41 | -1.94 |
| tt_100C_1v80 | Y | A | - | negative | 10 | 57.4 | 91.7 | 16.85 | 0.59 |
| tt_100C_1v80 | Y | A | - | negative | 40 | 134.6 | 231.5 | 17.23 | 1.84 |
| tt_100C_1v80 | Y | B | - | negative | 2 | 40.8 | 60.4 | 21.18 | -1.70 |
| tt_100C_1v80 | Y | B | - | negative | 10 | 61.8 | 98.6 | 21.47 | 0.60 |
| tt_100C_1v80 | Y | B | - | negative | 40 | 138.9 | 238.4 | 21.68 | 1.92 |
| tt_100C_1v80 | Y | C | - | negative | 2 | 43.3 | 62.3 | 24.82 | -1.19 |
| tt_100C_1v80 | Y | C | - | negative | 10 | 64.5 | 100.4 | 24.98 | 1.29 |
| tt_100C_1v80 | Y | C | - | negative | 40 | 142.1 | 240.1 | 25.08 | 2.36 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.4766 |
| ss_100C_1v60 | 2.2097 |
| ff_n40C_1v95 | 0.1984 |
| tt_100C_1v80 | 15.7330 |

## Devices (schematic netlist)

```
.subckt urow272__nand3_2 A B C VGND VNB VPB VPWR Y
XMN0_0 Y A m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 m=1
XMN0_1 m1 B m2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 m=1
XMN0_2 m2 C VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 m=1
XMN0_3 Y A m3 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 m=1
XMN0_4 m3 B m4 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 m=1
XMN0_5 m4 C VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 m=1
XMP0_0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_1 VPWR B Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_2 VPWR C Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_3 VPWR A Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_4 VPWR B Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_5 VPWR C Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
