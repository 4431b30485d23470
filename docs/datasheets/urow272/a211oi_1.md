# urow272__a211oi_1

![layout](img/a211oi_1.svg) ![symbol](img/a211oi_1.sym.svg)

Size 2.76 x 2.72 um (6 sites of urow272_site), area 7.5072 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A1 | input | signal | 3.16 |
| A2 | input | signal | 3.08 |
| B1 | input | signal | 3.12 |
| C1 | input | signal | 3.14 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Y | output | signal |  |

## Function

- Y = (!A1&!B1&!C1) | (!A2&!B1&!C1)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | Y | A1 | - | negative | 2 | 142.3 | 44.9 | 14.71 | 2.13 |
| tt_025C_1v80 | Y | A1 | - | negative | 10 | 287.0 | 83.5 | 16.09 | 2.20 |
| tt_025C_1v80 | Y | A1 | - | negative | 40 | 819.3 | 216.9 | 14.38 | 2.49 |
| tt_025C_1v80 | Y | A2 | - | negative | 2 | 163.5 | 46.7 | 17.51 | 2.14 |
| tt_025C_1v80 | Y | A2 | - | negative | 10 | 306.4 | 85.5 | 18.70 | 2.16 |
| tt_025C_1v80 | Y | A2 | - | negative | 40 | 837.4 | 219.0 | 16.82 | 2.36 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2&!C1) | negative | 2 | 104.5 | 31.4 | 13.20 | -0.41 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2&!C1) | negative | 10 | 222.8 | 54.5 | 14.45 | -0.27 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2&!C1) | negative | 40 | 661.0 | 136.9 | 12.77 | -0.06 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&!C1) | negative | 2 | 122.8 | 31.6 | 13.20 | -0.41 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&!C1) | negative | 10 | 266.8 | 54.6 | 14.45 | -0.27 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&!C1) | negative | 40 | 799.0 | 137.1 | 12.77 | -0.06 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&!C1) | negative | 2 | 146.7 | 32.1 | 13.20 | -0.41 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&!C1) | negative | 10 | 290.4 | 55.2 | 14.45 | -0.27 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&!C1) | negative | 40 | 822.5 | 138.1 | 12.77 | -0.06 |
| tt_025C_1v80 | Y | C1 | (!A1&!A2&!B1) | negative | 2 | 84.6 | 27.5 | 11.17 | -2.03 |
| tt_025C_1v80 | Y | C1 | (!A1&!A2&!B1) | negative | 10 | 203.6 | 50.7 | 12.44 | -1.58 |
| tt_025C_1v80 | Y | C1 | (!A1&!A2&!B1) | negative | 40 | 642.0 | 132.7 | 10.90 | -1.34 |
| tt_025C_1v80 | Y | C1 | (!A1&A2&!B1) | negative | 2 | 95.2 | 27.5 | 11.17 | -2.03 |
| tt_025C_1v80 | Y | C1 | (!A1&A2&!B1) | negative | 10 | 239.9 | 50.7 | 12.44 | -1.58 |
| tt_025C_1v80 | Y | C1 | (!A1&A2&!B1) | negative | 40 | 772.8 | 132.7 | 10.90 | -1.34 |
| tt_025C_1v80 | Y | C1 | (A1&!A2&!B1) | negative | 2 | 119.2 | 28.0 | 11.17 | -2.03 |
| tt_025C_1v80 | Y | C1 | (A1&!A2&!B1) | negative | 10 | 263.6 | 51.2 | 12.44 | -1.58 |
| tt_025C_1v80 | Y | C1 | (A1&!A2&!B1) | negative | 40 | 796.5 | 133.7 | 10.90 | -1.34 |
| ss_100C_1v60 | Y | A1 | - | negative | 2 | 194.1 | 72.4 | 12.68 | 2.35 |
| ss_100C_1v60 | Y | A1 | - | negative | 10 | 384.9 | 136.0 | 12.37 | 2.39 |
| ss_100C_1v60 | Y | A1 | - | negative | 40 | 1089.9 | 355.3 | 12.47 | 2.65 |
| ss_100C_1v60 | Y | A2 | - | negative | 2 | 221.9 | 77.5 | 14.89 | 2.35 |
| ss_100C_1v60 | Y | A2 | - | negative | 10 | 411.3 | 141.1 | 14.46 | 2.35 |
| ss_100C_1v60 | Y | A2 | - | negative | 40 | 1115.5 | 360.3 | 14.49 | 2.67 |
| ss_100C_1v60 | Y | B1 | (!A1&!A2&!C1) | negative | 2 | 141.3 | 45.0 | 11.40 | 0.07 |
| ss_100C_1v60 | Y | B1 | (!A1&!A2&!C1) | negative | 10 | 297.8 | 79.4 | 11.07 | 0.17 |
| ss_100C_1v60 | Y | B1 | (!A1&!A2&!C1) | negative | 40 | 877.3 | 204.2 | 11.17 | 0.39 |
| ss_100C_1v60 | Y | C1 | (!A1&!A2&!B1) | negative | 2 | 113.9 | 39.5 | 9.74 | -1.38 |
| ss_100C_1v60 | Y | C1 | (!A1&!A2&!B1) | negative | 10 | 271.3 | 73.1 | 9.46 | -1.02 |
| ss_100C_1v60 | Y | C1 | (!A1&!A2&!B1) | negative | 40 | 851.4 | 197.3 | 9.60 | -0.77 |
| ff_n40C_1v95 | Y | A1 | - | negative | 2 | 115.3 | 31.4 | 16.45 | 1.72 |
| ff_n40C_1v95 | Y | A1 | - | negative | 10 | 236.6 | 58.0 | 16.85 | 1.48 |
| ff_n40C_1v95 | Y | A1 | - | negative | 40 | 682.0 | 149.9 | 17.50 | 1.85 |
| ff_n40C_1v95 | Y | A2 | - | negative | 2 | 132.8 | 31.6 | 19.71 | 1.74 |
| ff_n40C_1v95 | Y | A2 | - | negative | 10 | 252.3 | 58.5 | 19.87 | 1.44 |
| ff_n40C_1v95 | Y | A2 | - | negative | 40 | 696.1 | 150.5 | 20.28 | 1.77 |
| ff_n40C_1v95 | Y | B1 | (!A1&!A2&!C1) | negative | 2 | 85.4 | 22.9 | 14.79 | -0.88 |
| ff_n40C_1v95 | Y | B1 | (!A1&!A2&!C1) | negative | 10 | 184.8 | 41.0 | 15.05 | -1.04 |
| ff_n40C_1v95 | Y | B1 | (!A1&!A2&!C1) | negative | 40 | 553.3 | 101.3 | 15.60 | -0.72 |
| ff_n40C_1v95 | Y | C1 | (!A1&!A2&!B1) | negative | 2 | 69.6 | 19.7 | 12.56 | -2.54 |
| ff_n40C_1v95 | Y | C1 | (!A1&!A2&!B1) | negative | 10 | 169.2 | 38.3 | 12.84 | -2.32 |
| ff_n40C_1v95 | Y | C1 | (!A1&!A2&!B1) | negative | 40 | 538.3 | 98.4 | 13.44 | -1.99 |
| tt_100C_1v80 | Y | A1 | - | negative | 2 | 133.8 | 51.4 | 15.68 | 2.99 |
| tt_100C_1v80 | Y | A1 | - | negative | 10 | 264.9 | 95.6 | 15.98 | 3.05 |
| tt_100C_1v80 | Y | A1 | - | negative | 40 | 747.7 | 247.6 | 16.02 | 3.22 |
| tt_100C_1v80 | Y | A2 | - | negative | 2 | 152.8 | 53.7 | 18.62 | 3.00 |
| tt_100C_1v80 | Y | A2 | - | negative | 10 | 282.5 | 98.1 | 18.73 | 3.00 |
| tt_100C_1v80 | Y | A2 | - | negative | 40 | 764.1 | 250.1 | 18.63 | 3.10 |
| tt_100C_1v80 | Y | B1 | (!A1&!A2&!C1) | negative | 2 | 96.6 | 34.0 | 13.86 | -0.05 |
| tt_100C_1v80 | Y | B1 | (!A1&!A2&!C1) | negative | 10 | 204.6 | 59.5 | 14.09 | 0.08 |
| tt_100C_1v80 | Y | B1 | (!A1&!A2&!C1) | negative | 40 | 602.5 | 151.0 | 14.11 | -0.00 |
| tt_100C_1v80 | Y | C1 | (!A1&!A2&!B1) | negative | 2 | 77.3 | 29.4 | 11.60 | -1.81 |
| tt_100C_1v80 | Y | C1 | (!A1&!A2&!B1) | negative | 10 | 185.5 | 54.9 | 11.86 | -1.37 |
| tt_100C_1v80 | Y | C1 | (!A1&!A2&!B1) | negative | 40 | 584.1 | 146.0 | 11.95 | -1.45 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.2357 |
| ss_100C_1v60 | 1.2148 |
| ff_n40C_1v95 | 0.1198 |
| tt_100C_1v80 | 7.9115 |

## Devices (schematic netlist)

```
.subckt urow272__a211oi_1 A1 A2 B1 C1 VGND VNB VPB VPWR Y
XMN0_0 Y A1 m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_1 m1 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_2 Y B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_3 Y C1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMP0_0 n1 C1 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_1 n2 B1 n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_2 VPWR A1 n2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_3 VPWR A2 n2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
