# urow333__a22oi_1

![layout](img/a22oi_1.svg) ![symbol](img/a22oi_1.sym.svg)

Size 3.36 x 3.33 um (7 sites of urow333_site), area 11.1888 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A1 | input | signal | 4.01 |
| A2 | input | signal | 3.94 |
| B1 | input | signal | 3.95 |
| B2 | input | signal | 3.95 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Y | output | signal |  |

## Function

- Y = (!A1&!B1) | (!A1&!B2) | (!A2&!B1) | (!A2&!B2)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | Y | A1 | (A2&!B1&!B2) | negative | 2 | 83.1 | 50.1 | 18.70 | 3.09 |
| tt_025C_1v80 | Y | A1 | (A2&!B1&!B2) | negative | 10 | 141.4 | 79.0 | 19.05 | 3.42 |
| tt_025C_1v80 | Y | A1 | (A2&!B1&!B2) | negative | 40 | 355.2 | 181.3 | 19.32 | 3.72 |
| tt_025C_1v80 | Y | A1 | (A2&!B1&B2) | negative | 2 | 94.8 | 43.2 | 18.70 | 3.09 |
| tt_025C_1v80 | Y | A1 | (A2&!B1&B2) | negative | 10 | 169.6 | 72.4 | 19.05 | 3.42 |
| tt_025C_1v80 | Y | A1 | (A2&!B1&B2) | negative | 40 | 444.8 | 175.1 | 19.32 | 3.72 |
| tt_025C_1v80 | Y | A1 | (A2&B1&!B2) | negative | 2 | 110.4 | 44.1 | 18.70 | 3.09 |
| tt_025C_1v80 | Y | A1 | (A2&B1&!B2) | negative | 10 | 185.2 | 73.6 | 19.05 | 3.42 |
| tt_025C_1v80 | Y | A1 | (A2&B1&!B2) | negative | 40 | 460.3 | 176.9 | 19.32 | 3.72 |
| tt_025C_1v80 | Y | A2 | (A1&!B1&!B2) | negative | 2 | 94.4 | 52.5 | 22.45 | 3.52 |
| tt_025C_1v80 | Y | A2 | (A1&!B1&!B2) | negative | 10 | 152.0 | 81.5 | 22.58 | 3.71 |
| tt_025C_1v80 | Y | A2 | (A1&!B1&!B2) | negative | 40 | 365.1 | 183.7 | 22.66 | 3.95 |
| tt_025C_1v80 | Y | A2 | (A1&!B1&B2) | negative | 2 | 109.5 | 45.5 | 22.45 | 3.52 |
| tt_025C_1v80 | Y | A2 | (A1&!B1&B2) | negative | 10 | 183.5 | 74.9 | 22.58 | 3.71 |
| tt_025C_1v80 | Y | A2 | (A1&!B1&B2) | negative | 40 | 457.7 | 177.5 | 22.66 | 3.95 |
| tt_025C_1v80 | Y | A2 | (A1&B1&!B2) | negative | 2 | 125.0 | 46.4 | 22.45 | 3.52 |
| tt_025C_1v80 | Y | A2 | (A1&B1&!B2) | negative | 10 | 198.9 | 76.0 | 22.58 | 3.71 |
| tt_025C_1v80 | Y | A2 | (A1&B1&!B2) | negative | 40 | 473.2 | 179.4 | 22.66 | 3.95 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2&B2) | negative | 2 | 57.0 | 34.9 | 14.80 | -1.83 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2&B2) | negative | 10 | 111.9 | 62.4 | 15.19 | -1.01 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2&B2) | negative | 40 | 313.5 | 162.9 | 15.52 | -0.74 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&B2) | negative | 2 | 68.2 | 35.1 | 14.80 | -1.83 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&B2) | negative | 10 | 143.2 | 62.6 | 15.19 | -1.01 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&B2) | negative | 40 | 418.7 | 163.1 | 15.52 | -0.74 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&B2) | negative | 2 | 84.8 | 35.8 | 14.80 | -1.83 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&B2) | negative | 10 | 159.8 | 63.5 | 15.19 | -1.01 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&B2) | negative | 40 | 435.3 | 164.8 | 15.52 | -0.74 |
| tt_025C_1v80 | Y | B2 | (!A1&!A2&B1) | negative | 2 | 67.0 | 37.1 | 18.31 | -1.54 |
| tt_025C_1v80 | Y | B2 | (!A1&!A2&B1) | negative | 10 | 121.3 | 64.6 | 18.48 | -0.80 |
| tt_025C_1v80 | Y | B2 | (!A1&!A2&B1) | negative | 40 | 322.2 | 165.0 | 18.61 | -0.57 |
| tt_025C_1v80 | Y | B2 | (!A1&A2&B1) | negative | 2 | 82.0 | 37.3 | 18.31 | -1.54 |
| tt_025C_1v80 | Y | B2 | (!A1&A2&B1) | negative | 10 | 156.1 | 64.7 | 18.48 | -0.80 |
| tt_025C_1v80 | Y | B2 | (!A1&A2&B1) | negative | 40 | 430.7 | 165.2 | 18.61 | -0.57 |
| tt_025C_1v80 | Y | B2 | (A1&!A2&B1) | negative | 2 | 98.5 | 37.9 | 18.31 | -1.54 |
| tt_025C_1v80 | Y | B2 | (A1&!A2&B1) | negative | 10 | 172.7 | 65.7 | 18.48 | -0.80 |
| tt_025C_1v80 | Y | B2 | (A1&!A2&B1) | negative | 40 | 447.3 | 166.9 | 18.61 | -0.57 |
| ss_100C_1v60 | Y | A1 | (A2&!B1&!B2) | negative | 2 | 110.6 | 79.2 | 15.59 | 3.14 |
| ss_100C_1v60 | Y | A1 | (A2&!B1&!B2) | negative | 10 | 186.1 | 125.3 | 15.86 | 3.41 |
| ss_100C_1v60 | Y | A1 | (A2&!B1&!B2) | negative | 40 | 464.4 | 289.0 | 15.93 | 3.17 |
| ss_100C_1v60 | Y | A2 | (A1&!B1&!B2) | negative | 2 | 125.1 | 84.7 | 18.59 | 3.08 |
| ss_100C_1v60 | Y | A2 | (A1&!B1&!B2) | negative | 10 | 200.1 | 130.8 | 18.73 | 3.68 |
| ss_100C_1v60 | Y | A2 | (A1&!B1&!B2) | negative | 40 | 478.3 | 294.4 | 18.70 | 3.32 |
| ss_100C_1v60 | Y | B1 | (!A1&!A2&B2) | negative | 2 | 74.2 | 52.7 | 12.40 | -1.46 |
| ss_100C_1v60 | Y | B1 | (!A1&!A2&B2) | negative | 10 | 145.7 | 96.5 | 12.70 | -0.77 |
| ss_100C_1v60 | Y | B1 | (!A1&!A2&B2) | negative | 40 | 408.8 | 257.5 | 12.81 | -0.98 |
| ss_100C_1v60 | Y | B2 | (!A1&!A2&B1) | negative | 2 | 87.2 | 57.8 | 15.18 | -2.54 |
| ss_100C_1v60 | Y | B2 | (!A1&!A2&B1) | negative | 10 | 158.2 | 101.4 | 15.35 | -0.59 |
| ss_100C_1v60 | Y | B2 | (!A1&!A2&B1) | negative | 40 | 420.7 | 262.3 | 15.37 | -0.83 |
| ff_n40C_1v95 | Y | A1 | (A2&!B1&!B2) | negative | 2 | 68.9 | 35.3 | 20.79 | 2.54 |
| ff_n40C_1v95 | Y | A1 | (A2&!B1&!B2) | negative | 10 | 118.7 | 55.6 | 21.25 | 2.55 |
| ff_n40C_1v95 | Y | A1 | (A2&!B1&!B2) | negative | 40 | 301.4 | 127.1 | 21.70 | 2.69 |
| ff_n40C_1v95 | Y | A2 | (A1&!B1&!B2) | negative | 2 | 78.4 | 36.2 | 25.10 | 3.02 |
| ff_n40C_1v95 | Y | A2 | (A1&!B1&!B2) | negative | 10 | 127.5 | 56.6 | 25.29 | 2.91 |
| ff_n40C_1v95 | Y | A2 | (A1&!B1&!B2) | negative | 40 | 309.2 | 128.2 | 25.42 | 3.02 |
| ff_n40C_1v95 | Y | B1 | (!A1&!A2&B2) | negative | 2 | 48.0 | 24.5 | 16.44 | -2.41 |
| ff_n40C_1v95 | Y | B1 | (!A1&!A2&B2) | negative | 10 | 94.7 | 45.0 | 16.89 | -1.87 |
| ff_n40C_1v95 | Y | B1 | (!A1&!A2&B2) | negative | 40 | 267.3 | 115.1 | 17.37 | -1.63 |
| ff_n40C_1v95 | Y | B2 | (!A1&!A2&B1) | negative | 2 | 56.4 | 25.6 | 20.48 | -2.18 |
| ff_n40C_1v95 | Y | B2 | (!A1&!A2&B1) | negative | 10 | 102.6 | 45.7 | 20.69 | -1.65 |
| ff_n40C_1v95 | Y | B2 | (!A1&!A2&B1) | negative | 40 | 274.3 | 116.0 | 20.88 | -1.45 |
| tt_100C_1v80 | Y | A1 | (A2&!B1&!B2) | negative | 2 | 78.5 | 57.9 | 19.81 | 4.49 |
| tt_100C_1v80 | Y | A1 | (A2&!B1&!B2) | negative | 10 | 131.8 | 90.7 | 20.07 | 4.02 |
| tt_100C_1v80 | Y | A1 | (A2&!B1&!B2) | negative | 40 | 326.8 | 207.3 | 20.32 | 4.80 |
| tt_100C_1v80 | Y | A2 | (A1&!B1&!B2) | negative | 2 | 88.7 | 60.7 | 23.76 | 4.22 |
| tt_100C_1v80 | Y | A2 | (A1&!B1&!B2) | negative | 10 | 141.3 | 93.6 | 23.81 | 4.34 |
| tt_100C_1v80 | Y | A2 | (A1&!B1&!B2) | negative | 40 | 335.8 | 210.2 | 23.88 | 5.31 |
| tt_100C_1v80 | Y | B1 | (!A1&!A2&B2) | negative | 2 | 53.0 | 38.4 | 15.42 | -1.18 |
| tt_100C_1v80 | Y | B1 | (!A1&!A2&B2) | negative | 10 | 103.5 | 69.7 | 15.67 | -1.18 |
| tt_100C_1v80 | Y | B1 | (!A1&!A2&B2) | negative | 40 | 289.6 | 184.7 | 15.96 | -0.17 |
| tt_100C_1v80 | Y | B2 | (!A1&!A2&B1) | negative | 2 | 61.9 | 40.8 | 19.07 | -1.02 |
| tt_100C_1v80 | Y | B2 | (!A1&!A2&B1) | negative | 10 | 112.1 | 72.2 | 19.14 | -1.00 |
| tt_100C_1v80 | Y | B2 | (!A1&!A2&B1) | negative | 40 | 297.7 | 187.1 | 19.26 | -0.01 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.3721 |
| ss_100C_1v60 | 1.8088 |
| ff_n40C_1v95 | 0.1625 |
| tt_100C_1v80 | 13.7939 |

## Devices (schematic netlist)

```
.subckt urow333__a22oi_1 A1 A2 B1 B2 VGND VNB VPB VPWR Y
XMN0_0 Y A1 m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.825 nf=1 m=1
XMN0_1 m1 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.825 nf=1 m=1
XMN0_2 Y B1 m2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.825 nf=1 m=1
XMN0_3 m2 B2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.825 nf=1 m=1
XMP0_0 n1 B1 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_1 n1 B2 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_2 VPWR A1 n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_3 VPWR A2 n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
