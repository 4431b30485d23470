# urow272__o22ai_1

![layout](img/o22ai_1.svg) ![symbol](img/o22ai_1.sym.svg)

Size 2.76 x 2.72 um (6 sites of urow272_site), area 7.5072 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A1 | input | signal | 3.10 |
| A2 | input | signal | 3.09 |
| B1 | input | signal | 3.10 |
| B2 | input | signal | 3.10 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Y | output | signal |  |

## Function

- Y = (!A1&!A2) | (!B1&!B2)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | Y | A1 | (!A2&!B1&B2) | negative | 2 | 93.2 | 43.9 | 13.13 | 1.85 |
| tt_025C_1v80 | Y | A1 | (!A2&!B1&B2) | negative | 10 | 187.4 | 80.4 | 13.47 | 1.56 |
| tt_025C_1v80 | Y | A1 | (!A2&!B1&B2) | negative | 40 | 534.3 | 211.3 | 14.01 | 1.54 |
| tt_025C_1v80 | Y | A1 | (!A2&B1&!B2) | negative | 2 | 94.5 | 51.6 | 13.13 | 1.85 |
| tt_025C_1v80 | Y | A1 | (!A2&B1&!B2) | negative | 10 | 188.8 | 88.5 | 13.47 | 1.56 |
| tt_025C_1v80 | Y | A1 | (!A2&B1&!B2) | negative | 40 | 536.2 | 219.9 | 14.01 | 1.54 |
| tt_025C_1v80 | Y | A1 | (!A2&B1&B2) | negative | 2 | 92.6 | 37.9 | 13.13 | 1.85 |
| tt_025C_1v80 | Y | A1 | (!A2&B1&B2) | negative | 10 | 186.6 | 67.3 | 13.47 | 1.56 |
| tt_025C_1v80 | Y | A1 | (!A2&B1&B2) | negative | 40 | 533.6 | 172.4 | 14.01 | 1.54 |
| tt_025C_1v80 | Y | A2 | (!A1&!B1&B2) | negative | 2 | 73.1 | 36.6 | 10.82 | -0.36 |
| tt_025C_1v80 | Y | A2 | (!A1&!B1&B2) | negative | 10 | 167.7 | 71.9 | 11.20 | -0.25 |
| tt_025C_1v80 | Y | A2 | (!A1&!B1&B2) | negative | 40 | 515.0 | 201.5 | 11.77 | -0.24 |
| tt_025C_1v80 | Y | A2 | (!A1&B1&!B2) | negative | 2 | 74.5 | 43.9 | 10.82 | -0.36 |
| tt_025C_1v80 | Y | A2 | (!A1&B1&!B2) | negative | 10 | 169.3 | 79.8 | 11.20 | -0.25 |
| tt_025C_1v80 | Y | A2 | (!A1&B1&!B2) | negative | 40 | 516.9 | 210.1 | 11.77 | -0.24 |
| tt_025C_1v80 | Y | A2 | (!A1&B1&B2) | negative | 2 | 72.5 | 32.3 | 10.82 | -0.36 |
| tt_025C_1v80 | Y | A2 | (!A1&B1&B2) | negative | 10 | 166.9 | 60.9 | 11.20 | -0.25 |
| tt_025C_1v80 | Y | A2 | (!A1&B1&B2) | negative | 40 | 514.2 | 164.7 | 11.77 | -0.24 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&!B2) | negative | 2 | 112.1 | 49.1 | 18.26 | 1.40 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&!B2) | negative | 10 | 205.8 | 84.8 | 18.40 | 0.94 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&!B2) | negative | 40 | 552.3 | 214.9 | 18.81 | 0.88 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&!B2) | negative | 2 | 113.0 | 57.7 | 18.26 | 1.40 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&!B2) | negative | 10 | 206.6 | 94.7 | 18.40 | 0.94 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&!B2) | negative | 40 | 553.4 | 226.1 | 18.81 | 0.88 |
| tt_025C_1v80 | Y | B1 | (A1&A2&!B2) | negative | 2 | 119.9 | 43.0 | 18.26 | 1.40 |
| tt_025C_1v80 | Y | B1 | (A1&A2&!B2) | negative | 10 | 213.4 | 70.4 | 18.40 | 0.94 |
| tt_025C_1v80 | Y | B1 | (A1&A2&!B2) | negative | 40 | 559.9 | 170.0 | 18.81 | 0.88 |
| tt_025C_1v80 | Y | B2 | (!A1&A2&!B1) | negative | 2 | 99.5 | 43.2 | 16.19 | 0.49 |
| tt_025C_1v80 | Y | B2 | (!A1&A2&!B1) | negative | 10 | 193.5 | 78.4 | 16.37 | 0.50 |
| tt_025C_1v80 | Y | B2 | (!A1&A2&!B1) | negative | 40 | 540.3 | 208.0 | 16.78 | 0.46 |
| tt_025C_1v80 | Y | B2 | (A1&!A2&!B1) | negative | 2 | 100.4 | 51.1 | 16.19 | 0.49 |
| tt_025C_1v80 | Y | B2 | (A1&!A2&!B1) | negative | 10 | 194.3 | 88.1 | 16.37 | 0.50 |
| tt_025C_1v80 | Y | B2 | (A1&!A2&!B1) | negative | 40 | 541.3 | 219.2 | 16.78 | 0.46 |
| tt_025C_1v80 | Y | B2 | (A1&A2&!B1) | negative | 2 | 107.2 | 38.6 | 16.19 | 0.49 |
| tt_025C_1v80 | Y | B2 | (A1&A2&!B1) | negative | 10 | 201.0 | 65.8 | 16.37 | 0.50 |
| tt_025C_1v80 | Y | B2 | (A1&A2&!B1) | negative | 40 | 547.8 | 164.9 | 16.78 | 0.46 |
| ss_100C_1v60 | Y | A1 | (!A2&!B1&B2) | negative | 2 | 124.1 | 69.4 | 10.84 | 1.73 |
| ss_100C_1v60 | Y | A1 | (!A2&!B1&B2) | negative | 10 | 247.0 | 129.5 | 11.05 | 1.84 |
| ss_100C_1v60 | Y | A1 | (!A2&!B1&B2) | negative | 40 | 701.8 | 345.1 | 11.02 | 2.14 |
| ss_100C_1v60 | Y | A2 | (!A1&!B1&B2) | negative | 2 | 96.8 | 56.0 | 8.95 | -0.31 |
| ss_100C_1v60 | Y | A2 | (!A1&!B1&B2) | negative | 10 | 220.5 | 113.9 | 9.19 | 0.07 |
| ss_100C_1v60 | Y | A2 | (!A1&!B1&B2) | negative | 40 | 675.6 | 327.4 | 9.11 | 0.37 |
| ss_100C_1v60 | Y | B1 | (!A1&A2&!B2) | negative | 2 | 148.6 | 78.9 | 14.94 | 1.21 |
| ss_100C_1v60 | Y | B1 | (!A1&A2&!B2) | negative | 10 | 271.8 | 137.4 | 15.02 | 1.26 |
| ss_100C_1v60 | Y | B1 | (!A1&A2&!B2) | negative | 40 | 727.1 | 351.5 | 14.91 | 1.57 |
| ss_100C_1v60 | Y | B2 | (!A1&A2&!B1) | negative | 2 | 131.7 | 68.3 | 13.27 | 0.44 |
| ss_100C_1v60 | Y | B2 | (!A1&A2&!B1) | negative | 10 | 255.2 | 126.0 | 13.37 | 0.75 |
| ss_100C_1v60 | Y | B2 | (!A1&A2&!B1) | negative | 40 | 710.7 | 339.5 | 13.30 | 1.02 |
| ff_n40C_1v95 | Y | A1 | (!A2&!B1&B2) | negative | 2 | 77.9 | 30.9 | 14.60 | 1.00 |
| ff_n40C_1v95 | Y | A1 | (!A2&!B1&B2) | negative | 10 | 158.8 | 56.4 | 15.05 | 1.25 |
| ff_n40C_1v95 | Y | A1 | (!A2&!B1&B2) | negative | 40 | 456.7 | 146.5 | 15.43 | 1.23 |
| ff_n40C_1v95 | Y | A2 | (!A1&!B1&B2) | negative | 2 | 61.2 | 25.9 | 12.06 | -1.10 |
| ff_n40C_1v95 | Y | A2 | (!A1&!B1&B2) | negative | 10 | 142.1 | 51.2 | 12.51 | -0.44 |
| ff_n40C_1v95 | Y | A2 | (!A1&!B1&B2) | negative | 40 | 440.2 | 140.3 | 12.93 | -0.44 |
| ff_n40C_1v95 | Y | B1 | (!A1&A2&!B2) | negative | 2 | 93.7 | 33.7 | 20.49 | 0.44 |
| ff_n40C_1v95 | Y | B1 | (!A1&A2&!B2) | negative | 10 | 173.9 | 58.7 | 20.70 | 0.60 |
| ff_n40C_1v95 | Y | B1 | (!A1&A2&!B2) | negative | 40 | 470.9 | 148.2 | 20.85 | 0.54 |
| ff_n40C_1v95 | Y | B2 | (!A1&A2&!B1) | negative | 2 | 83.0 | 29.7 | 18.19 | -0.31 |
| ff_n40C_1v95 | Y | B2 | (!A1&A2&!B1) | negative | 10 | 163.3 | 54.6 | 18.42 | 0.30 |
| ff_n40C_1v95 | Y | B2 | (!A1&A2&!B1) | negative | 40 | 460.5 | 143.9 | 18.61 | 0.27 |
| tt_100C_1v80 | Y | A1 | (!A2&!B1&B2) | negative | 2 | 86.9 | 49.4 | 13.93 | 1.76 |
| tt_100C_1v80 | Y | A1 | (!A2&!B1&B2) | negative | 10 | 172.8 | 91.1 | 14.14 | 2.36 |
| tt_100C_1v80 | Y | A1 | (!A2&!B1&B2) | negative | 40 | 489.3 | 240.4 | 14.36 | 2.51 |
| tt_100C_1v80 | Y | A2 | (!A1&!B1&B2) | negative | 2 | 67.2 | 40.2 | 11.36 | -0.80 |
| tt_100C_1v80 | Y | A2 | (!A1&!B1&B2) | negative | 10 | 153.2 | 80.4 | 11.58 | 0.10 |
| tt_100C_1v80 | Y | A2 | (!A1&!B1&B2) | negative | 40 | 469.9 | 228.4 | 11.83 | 0.28 |
| tt_100C_1v80 | Y | B1 | (!A1&A2&!B2) | negative | 2 | 103.2 | 55.1 | 19.37 | 1.36 |
| tt_100C_1v80 | Y | B1 | (!A1&A2&!B2) | negative | 10 | 188.7 | 95.7 | 19.39 | 1.51 |
| tt_100C_1v80 | Y | B1 | (!A1&A2&!B2) | negative | 40 | 505.0 | 244.1 | 19.48 | 1.64 |
| tt_100C_1v80 | Y | B2 | (!A1&A2&!B1) | negative | 2 | 91.0 | 47.6 | 17.04 | 0.86 |
| tt_100C_1v80 | Y | B2 | (!A1&A2&!B1) | negative | 10 | 176.7 | 87.9 | 17.08 | 0.93 |
| tt_100C_1v80 | Y | B2 | (!A1&A2&!B1) | negative | 40 | 493.1 | 235.9 | 17.20 | 1.07 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.3556 |
| ss_100C_1v60 | 1.8678 |
| ff_n40C_1v95 | 0.1522 |
| tt_100C_1v80 | 12.6652 |

## Devices (schematic netlist)

```
.subckt urow272__o22ai_1 A1 A2 B1 B2 VGND VNB VPB VPWR Y
XMN0_0 Y A1 m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_1 Y A2 m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_2 m1 B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_3 m1 B2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMP0_0 n1 A2 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_1 VPWR A1 n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_2 n2 B2 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_3 VPWR B1 n2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
