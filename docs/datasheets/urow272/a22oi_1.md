# urow272__a22oi_1

![layout](img/a22oi_1.svg) ![symbol](img/a22oi_1.sym.svg)

Size 2.76 x 2.72 um (6 sites of urow272_site), area 7.5072 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A1 | input | signal | 3.13 |
| A2 | input | signal | 3.14 |
| B1 | input | signal | 3.13 |
| B2 | input | signal | 3.13 |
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
| tt_025C_1v80 | Y | A1 | (A2&!B1&!B2) | negative | 2 | 82.9 | 60.5 | 13.57 | 1.94 |
| tt_025C_1v80 | Y | A1 | (A2&!B1&!B2) | negative | 10 | 155.9 | 104.6 | 13.77 | 2.41 |
| tt_025C_1v80 | Y | A1 | (A2&!B1&!B2) | negative | 40 | 425.1 | 262.2 | 13.95 | 2.80 |
| tt_025C_1v80 | Y | A1 | (A2&!B1&B2) | negative | 2 | 94.6 | 51.9 | 13.57 | 1.94 |
| tt_025C_1v80 | Y | A1 | (A2&!B1&B2) | negative | 10 | 188.4 | 96.6 | 13.77 | 2.41 |
| tt_025C_1v80 | Y | A1 | (A2&!B1&B2) | negative | 40 | 535.1 | 254.5 | 13.95 | 2.80 |
| tt_025C_1v80 | Y | A1 | (A2&B1&!B2) | negative | 2 | 107.4 | 52.9 | 13.57 | 1.94 |
| tt_025C_1v80 | Y | A1 | (A2&B1&!B2) | negative | 10 | 201.2 | 97.9 | 13.77 | 2.41 |
| tt_025C_1v80 | Y | A1 | (A2&B1&!B2) | negative | 40 | 547.9 | 256.8 | 13.95 | 2.80 |
| tt_025C_1v80 | Y | A2 | (A1&!B1&!B2) | negative | 2 | 91.5 | 62.4 | 15.83 | 2.13 |
| tt_025C_1v80 | Y | A2 | (A1&!B1&!B2) | negative | 10 | 163.8 | 106.6 | 15.88 | 2.56 |
| tt_025C_1v80 | Y | A2 | (A1&!B1&!B2) | negative | 40 | 432.6 | 264.2 | 15.96 | 2.93 |
| tt_025C_1v80 | Y | A2 | (A1&!B1&B2) | negative | 2 | 105.8 | 53.8 | 15.83 | 2.13 |
| tt_025C_1v80 | Y | A2 | (A1&!B1&B2) | negative | 10 | 198.8 | 98.6 | 15.88 | 2.56 |
| tt_025C_1v80 | Y | A2 | (A1&!B1&B2) | negative | 40 | 544.8 | 256.5 | 15.96 | 2.93 |
| tt_025C_1v80 | Y | A2 | (A1&B1&!B2) | negative | 2 | 118.4 | 54.7 | 15.83 | 2.13 |
| tt_025C_1v80 | Y | A2 | (A1&B1&!B2) | negative | 10 | 211.5 | 99.9 | 15.88 | 2.56 |
| tt_025C_1v80 | Y | A2 | (A1&B1&!B2) | negative | 40 | 557.6 | 258.7 | 15.96 | 2.93 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2&B2) | negative | 2 | 57.2 | 41.0 | 10.39 | -1.90 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2&B2) | negative | 10 | 126.0 | 83.3 | 10.63 | -1.00 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2&B2) | negative | 40 | 379.7 | 239.0 | 10.86 | -0.58 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&B2) | negative | 2 | 68.5 | 41.3 | 10.39 | -1.90 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&B2) | negative | 10 | 162.7 | 83.5 | 10.63 | -1.00 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&B2) | negative | 40 | 509.6 | 239.2 | 10.86 | -0.58 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&B2) | negative | 2 | 81.3 | 42.0 | 10.39 | -1.90 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&B2) | negative | 10 | 175.4 | 84.6 | 10.63 | -1.00 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&B2) | negative | 40 | 522.4 | 241.4 | 10.86 | -0.58 |
| tt_025C_1v80 | Y | B2 | (!A1&!A2&B1) | negative | 2 | 65.3 | 43.0 | 12.66 | -1.68 |
| tt_025C_1v80 | Y | B2 | (!A1&!A2&B1) | negative | 10 | 133.6 | 85.3 | 12.75 | -0.84 |
| tt_025C_1v80 | Y | B2 | (!A1&!A2&B1) | negative | 40 | 386.8 | 241.0 | 12.87 | -0.45 |
| tt_025C_1v80 | Y | B2 | (!A1&A2&B1) | negative | 2 | 79.8 | 43.2 | 12.66 | -1.68 |
| tt_025C_1v80 | Y | B2 | (!A1&A2&B1) | negative | 10 | 173.1 | 85.5 | 12.75 | -0.84 |
| tt_025C_1v80 | Y | B2 | (!A1&A2&B1) | negative | 40 | 519.4 | 241.2 | 12.87 | -0.45 |
| tt_025C_1v80 | Y | B2 | (A1&!A2&B1) | negative | 2 | 92.4 | 43.9 | 12.66 | -1.68 |
| tt_025C_1v80 | Y | B2 | (A1&!A2&B1) | negative | 10 | 185.8 | 86.6 | 12.75 | -0.84 |
| tt_025C_1v80 | Y | B2 | (A1&!A2&B1) | negative | 40 | 532.2 | 243.3 | 12.87 | -0.45 |
| ss_100C_1v60 | Y | A1 | (A2&!B1&!B2) | negative | 2 | 109.5 | 100.8 | 11.33 | 2.17 |
| ss_100C_1v60 | Y | A1 | (A2&!B1&!B2) | negative | 10 | 204.3 | 174.7 | 11.36 | 2.59 |
| ss_100C_1v60 | Y | A1 | (A2&!B1&!B2) | negative | 40 | 555.7 | 439.9 | 11.80 | 2.70 |
| ss_100C_1v60 | Y | A2 | (A1&!B1&!B2) | negative | 2 | 120.4 | 106.1 | 13.11 | 2.48 |
| ss_100C_1v60 | Y | A2 | (A1&!B1&!B2) | negative | 10 | 214.9 | 179.9 | 13.06 | 2.71 |
| ss_100C_1v60 | Y | A2 | (A1&!B1&!B2) | negative | 40 | 566.1 | 445.1 | 13.45 | 2.81 |
| ss_100C_1v60 | Y | B1 | (!A1&!A2&B2) | negative | 2 | 73.8 | 64.7 | 8.74 | -1.14 |
| ss_100C_1v60 | Y | B1 | (!A1&!A2&B2) | negative | 10 | 163.5 | 135.8 | 8.79 | -0.57 |
| ss_100C_1v60 | Y | B1 | (!A1&!A2&B2) | negative | 40 | 495.2 | 398.3 | 9.28 | -0.42 |
| ss_100C_1v60 | Y | B2 | (!A1&!A2&B1) | negative | 2 | 84.2 | 70.1 | 10.51 | -1.26 |
| ss_100C_1v60 | Y | B2 | (!A1&!A2&B1) | negative | 10 | 173.6 | 141.1 | 10.48 | -0.44 |
| ss_100C_1v60 | Y | B2 | (!A1&!A2&B1) | negative | 40 | 505.2 | 403.4 | 10.89 | -0.31 |
| ff_n40C_1v95 | Y | A1 | (A2&!B1&!B2) | negative | 2 | 70.0 | 41.6 | 15.21 | 2.04 |
| ff_n40C_1v95 | Y | A1 | (A2&!B1&!B2) | negative | 10 | 133.1 | 71.7 | 15.60 | 1.81 |
| ff_n40C_1v95 | Y | A1 | (A2&!B1&!B2) | negative | 40 | 365.5 | 178.8 | 15.84 | 2.01 |
| ff_n40C_1v95 | Y | A2 | (A1&!B1&!B2) | negative | 2 | 77.3 | 41.8 | 17.85 | 2.30 |
| ff_n40C_1v95 | Y | A2 | (A1&!B1&!B2) | negative | 10 | 139.7 | 72.0 | 18.04 | 1.98 |
| ff_n40C_1v95 | Y | A2 | (A1&!B1&!B2) | negative | 40 | 371.5 | 179.2 | 18.10 | 2.16 |
| ff_n40C_1v95 | Y | B1 | (!A1&!A2&B2) | negative | 2 | 49.1 | 28.8 | 11.67 | -1.86 |
| ff_n40C_1v95 | Y | B1 | (!A1&!A2&B2) | negative | 10 | 108.6 | 58.3 | 12.08 | -1.59 |
| ff_n40C_1v95 | Y | B1 | (!A1&!A2&B2) | negative | 40 | 328.5 | 164.0 | 12.35 | -1.34 |
| ff_n40C_1v95 | Y | B2 | (!A1&!A2&B1) | negative | 2 | 55.9 | 29.3 | 14.29 | -1.65 |
| ff_n40C_1v95 | Y | B2 | (!A1&!A2&B1) | negative | 10 | 114.8 | 58.6 | 14.50 | -1.42 |
| ff_n40C_1v95 | Y | B2 | (!A1&!A2&B1) | negative | 40 | 334.2 | 164.4 | 14.61 | -1.19 |
| tt_100C_1v80 | Y | A1 | (A2&!B1&!B2) | negative | 2 | 77.8 | 70.0 | 14.34 | 3.35 |
| tt_100C_1v80 | Y | A1 | (A2&!B1&!B2) | negative | 10 | 144.0 | 119.9 | 14.60 | 3.12 |
| tt_100C_1v80 | Y | A1 | (A2&!B1&!B2) | negative | 40 | 387.9 | 299.0 | 14.74 | 2.93 |
| tt_100C_1v80 | Y | A2 | (A1&!B1&!B2) | negative | 2 | 85.5 | 72.4 | 16.72 | 3.46 |
| tt_100C_1v80 | Y | A2 | (A1&!B1&!B2) | negative | 10 | 151.1 | 122.3 | 16.85 | 3.27 |
| tt_100C_1v80 | Y | A2 | (A1&!B1&!B2) | negative | 40 | 394.7 | 301.3 | 16.88 | 3.02 |
| tt_100C_1v80 | Y | B1 | (!A1&!A2&B2) | negative | 2 | 52.7 | 45.2 | 10.75 | -1.41 |
| tt_100C_1v80 | Y | B1 | (!A1&!A2&B2) | negative | 10 | 115.7 | 93.4 | 11.04 | -0.85 |
| tt_100C_1v80 | Y | B1 | (!A1&!A2&B2) | negative | 40 | 348.4 | 270.8 | 11.19 | -0.97 |
| tt_100C_1v80 | Y | B2 | (!A1&!A2&B1) | negative | 2 | 59.9 | 47.5 | 13.12 | -1.20 |
| tt_100C_1v80 | Y | B2 | (!A1&!A2&B1) | negative | 10 | 122.5 | 95.7 | 13.27 | -0.69 |
| tt_100C_1v80 | Y | B2 | (!A1&!A2&B1) | negative | 40 | 354.9 | 273.1 | 13.34 | -0.82 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.3519 |
| ss_100C_1v60 | 1.7896 |
| ff_n40C_1v95 | 0.1526 |
| tt_100C_1v80 | 12.2249 |

## Devices (schematic netlist)

```
.subckt urow272__a22oi_1 A1 A2 B1 B2 VGND VNB VPB VPWR Y
XMN0_0 Y A1 m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.55 nf=1 m=1
XMN0_1 m1 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.55 nf=1 m=1
XMN0_2 Y B1 m2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.55 nf=1 m=1
XMN0_3 m2 B2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.55 nf=1 m=1
XMP0_0 n1 B1 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_1 n1 B2 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_2 VPWR A1 n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_3 VPWR A2 n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
