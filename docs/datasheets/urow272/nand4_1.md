# urow272__nand4_1

![layout](img/nand4_1.svg) ![symbol](img/nand4_1.sym.svg)

Size 2.76 x 2.72 um (6 sites of urow272_site), area 7.5072 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 3.21 |
| B | input | signal | 3.16 |
| C | input | signal | 3.16 |
| D | input | signal | 3.12 |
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
| tt_025C_1v80 | Y | A | - | negative | 2 | 49.6 | 57.9 | 9.12 | 0.87 |
| tt_025C_1v80 | Y | A | - | negative | 10 | 94.6 | 120.1 | 9.81 | 0.89 |
| tt_025C_1v80 | Y | A | - | negative | 40 | 260.4 | 350.5 | 9.83 | 1.82 |
| tt_025C_1v80 | Y | B | - | negative | 2 | 56.0 | 66.6 | 11.93 | 1.33 |
| tt_025C_1v80 | Y | B | - | negative | 10 | 100.9 | 128.7 | 12.49 | 1.36 |
| tt_025C_1v80 | Y | B | - | negative | 40 | 266.5 | 358.9 | 12.42 | 2.04 |
| tt_025C_1v80 | Y | C | - | negative | 2 | 61.5 | 72.1 | 14.64 | 1.33 |
| tt_025C_1v80 | Y | C | - | negative | 10 | 106.7 | 134.3 | 15.13 | 1.16 |
| tt_025C_1v80 | Y | C | - | negative | 40 | 272.6 | 364.5 | 15.00 | 2.04 |
| tt_025C_1v80 | Y | D | - | negative | 2 | 65.6 | 74.7 | 17.23 | 1.21 |
| tt_025C_1v80 | Y | D | - | negative | 10 | 111.6 | 136.9 | 17.68 | 1.22 |
| tt_025C_1v80 | Y | D | - | negative | 40 | 278.2 | 367.1 | 17.50 | 1.92 |
| ss_100C_1v60 | Y | A | - | negative | 2 | 61.9 | 99.2 | 7.37 | 2.22 |
| ss_100C_1v60 | Y | A | - | negative | 10 | 119.1 | 209.1 | 8.00 | 1.71 |
| ss_100C_1v60 | Y | A | - | negative | 40 | 330.9 | 615.8 | 7.96 | 1.51 |
| ss_100C_1v60 | Y | B | - | negative | 2 | 70.1 | 116.7 | 9.60 | 0.06 |
| ss_100C_1v60 | Y | B | - | negative | 10 | 127.3 | 226.3 | 10.15 | 1.96 |
| ss_100C_1v60 | Y | B | - | negative | 40 | 339.0 | 632.9 | 10.07 | 1.85 |
| ss_100C_1v60 | Y | C | - | negative | 2 | 76.5 | 127.9 | 11.77 | 0.86 |
| ss_100C_1v60 | Y | C | - | negative | 10 | 134.5 | 237.5 | 12.27 | 1.97 |
| ss_100C_1v60 | Y | C | - | negative | 40 | 346.9 | 644.0 | 12.16 | 1.95 |
| ss_100C_1v60 | Y | D | - | negative | 2 | 80.8 | 133.0 | 13.80 | 1.61 |
| ss_100C_1v60 | Y | D | - | negative | 10 | 140.2 | 242.6 | 14.28 | 1.90 |
| ss_100C_1v60 | Y | D | - | negative | 40 | 353.9 | 649.1 | 14.15 | 1.98 |
| ff_n40C_1v95 | Y | A | - | negative | 2 | 44.0 | 38.9 | 10.40 | 0.04 |
| ff_n40C_1v95 | Y | A | - | negative | 10 | 85.1 | 79.2 | 10.43 | 2.15 |
| ff_n40C_1v95 | Y | A | - | negative | 40 | 236.6 | 228.2 | 11.08 | 0.59 |
| ff_n40C_1v95 | Y | B | - | negative | 2 | 49.7 | 43.4 | 13.60 | 0.48 |
| ff_n40C_1v95 | Y | B | - | negative | 10 | 90.5 | 83.8 | 13.48 | 2.45 |
| ff_n40C_1v95 | Y | B | - | negative | 40 | 241.9 | 232.8 | 14.01 | 0.84 |
| ff_n40C_1v95 | Y | C | - | negative | 2 | 54.8 | 46.0 | 16.72 | 0.47 |
| ff_n40C_1v95 | Y | C | - | negative | 10 | 95.8 | 86.3 | 16.50 | 2.45 |
| ff_n40C_1v95 | Y | C | - | negative | 40 | 247.2 | 235.3 | 16.95 | 0.84 |
| ff_n40C_1v95 | Y | D | - | negative | 2 | 59.1 | 47.1 | 19.75 | 0.38 |
| ff_n40C_1v95 | Y | D | - | negative | 10 | 100.6 | 87.4 | 19.45 | 2.39 |
| ff_n40C_1v95 | Y | D | - | negative | 40 | 252.2 | 236.4 | 19.84 | 0.71 |
| tt_100C_1v80 | Y | A | - | negative | 2 | 46.0 | 66.0 | 9.19 | 1.77 |
| tt_100C_1v80 | Y | A | - | negative | 10 | 87.7 | 138.8 | 10.64 | 1.50 |
| tt_100C_1v80 | Y | A | - | negative | 40 | 241.3 | 407.9 | 10.28 | 2.49 |
| tt_100C_1v80 | Y | B | - | negative | 2 | 51.9 | 76.5 | 12.12 | -0.45 |
| tt_100C_1v80 | Y | B | - | negative | 10 | 93.3 | 149.3 | 13.50 | 1.84 |
| tt_100C_1v80 | Y | B | - | negative | 40 | 246.9 | 418.2 | 13.04 | 2.72 |
| tt_100C_1v80 | Y | C | - | negative | 2 | 56.6 | 83.6 | 14.99 | 3.77 |
| tt_100C_1v80 | Y | C | - | negative | 10 | 98.6 | 156.4 | 16.29 | 3.18 |
| tt_100C_1v80 | Y | C | - | negative | 40 | 252.6 | 425.2 | 15.78 | 2.72 |
| tt_100C_1v80 | Y | D | - | negative | 2 | 59.8 | 86.8 | 17.70 | 2.26 |
| tt_100C_1v80 | Y | D | - | negative | 10 | 102.8 | 159.7 | 18.96 | 1.83 |
| tt_100C_1v80 | Y | D | - | negative | 40 | 257.7 | 428.5 | 18.42 | 2.59 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.2136 |
| ss_100C_1v60 | 0.7855 |
| ff_n40C_1v95 | 0.1298 |
| tt_100C_1v80 | 5.3156 |

## Devices (schematic netlist)

```
.subckt urow272__nand4_1 A B C D VGND VNB VPB VPWR Y
XMN0_0 Y A m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_1 m1 B m2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_2 m2 C m3 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_3 m3 D VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMP0_0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_1 VPWR B Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_2 VPWR C Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_3 VPWR D Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
