# urow272__a31oi_1

![layout](img/a31oi_1.svg) ![symbol](img/a31oi_1.sym.svg)

Size 2.76 x 2.72 um (6 sites of urow272_site), area 7.5072 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A1 | input | signal | 2.93 |
| A2 | input | signal | 2.96 |
| A3 | input | signal | 2.96 |
| B1 | input | signal | 2.98 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Y | output | signal |  |

## Function

- Y = (!A1&!B1) | (!A2&!B1) | (!A3&!B1)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | Y | A1 | - | negative | 2 | 90.2 | 64.3 | 12.34 | 0.30 |
| tt_025C_1v80 | Y | A1 | - | negative | 10 | 184.2 | 124.7 | 12.41 | 0.51 |
| tt_025C_1v80 | Y | A1 | - | negative | 40 | 530.9 | 342.0 | 12.59 | 0.62 |
| tt_025C_1v80 | Y | A2 | - | negative | 2 | 102.0 | 69.9 | 14.71 | 0.34 |
| tt_025C_1v80 | Y | A2 | - | negative | 10 | 195.4 | 130.3 | 14.66 | 0.58 |
| tt_025C_1v80 | Y | A2 | - | negative | 40 | 541.7 | 347.6 | 14.77 | 0.67 |
| tt_025C_1v80 | Y | A3 | - | negative | 2 | 111.9 | 72.1 | 16.92 | 0.38 |
| tt_025C_1v80 | Y | A3 | - | negative | 10 | 205.6 | 132.5 | 16.78 | 0.59 |
| tt_025C_1v80 | Y | A3 | - | negative | 40 | 552.0 | 349.9 | 16.83 | 0.67 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2&!A3) | negative | 2 | 51.3 | 29.6 | 10.94 | -2.41 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2&!A3) | negative | 10 | 111.7 | 56.9 | 11.01 | -1.76 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2&!A3) | negative | 40 | 336.2 | 154.9 | 11.24 | -1.64 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2&A3) | negative | 2 | 55.3 | 29.7 | 10.94 | -2.41 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2&A3) | negative | 10 | 124.1 | 57.0 | 11.01 | -1.76 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2&A3) | negative | 40 | 378.2 | 155.0 | 11.24 | -1.64 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&!A3) | negative | 2 | 55.3 | 29.7 | 10.94 | -2.41 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&!A3) | negative | 10 | 124.1 | 57.0 | 11.01 | -1.76 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&!A3) | negative | 40 | 378.2 | 155.0 | 11.24 | -1.64 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&A3) | negative | 2 | 67.2 | 29.9 | 10.94 | -2.41 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&A3) | negative | 10 | 161.2 | 57.2 | 11.01 | -1.76 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&A3) | negative | 40 | 508.3 | 155.2 | 11.24 | -1.64 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&!A3) | negative | 2 | 64.5 | 30.1 | 10.94 | -2.41 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&!A3) | negative | 10 | 133.4 | 57.5 | 11.01 | -1.76 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&!A3) | negative | 40 | 387.3 | 156.1 | 11.24 | -1.64 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&A3) | negative | 2 | 80.0 | 30.4 | 10.94 | -2.41 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&A3) | negative | 10 | 174.0 | 57.7 | 11.01 | -1.76 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&A3) | negative | 40 | 521.1 | 156.3 | 11.24 | -1.64 |
| tt_025C_1v80 | Y | B1 | (A1&A2&!A3) | negative | 2 | 91.3 | 30.4 | 10.94 | -2.41 |
| tt_025C_1v80 | Y | B1 | (A1&A2&!A3) | negative | 10 | 186.0 | 57.7 | 11.01 | -1.76 |
| tt_025C_1v80 | Y | B1 | (A1&A2&!A3) | negative | 40 | 533.6 | 156.3 | 11.24 | -1.64 |
| ss_100C_1v60 | Y | A1 | - | negative | 2 | 119.2 | 112.1 | 10.29 | 0.86 |
| ss_100C_1v60 | Y | A1 | - | negative | 10 | 241.9 | 217.7 | 9.91 | 0.95 |
| ss_100C_1v60 | Y | A1 | - | negative | 40 | 696.4 | 600.3 | 10.35 | 1.04 |
| ss_100C_1v60 | Y | A2 | - | negative | 2 | 134.6 | 124.0 | 12.16 | 0.95 |
| ss_100C_1v60 | Y | A2 | - | negative | 10 | 256.9 | 229.6 | 11.76 | 1.01 |
| ss_100C_1v60 | Y | A2 | - | negative | 40 | 711.4 | 612.1 | 12.15 | 1.08 |
| ss_100C_1v60 | Y | A3 | - | negative | 2 | 146.6 | 129.4 | 13.88 | 0.97 |
| ss_100C_1v60 | Y | A3 | - | negative | 10 | 270.0 | 234.9 | 13.45 | 1.00 |
| ss_100C_1v60 | Y | A3 | - | negative | 40 | 725.4 | 617.4 | 13.81 | 1.08 |
| ss_100C_1v60 | Y | B1 | (!A1&!A2&!A3) | negative | 2 | 65.4 | 43.1 | 9.12 | -1.57 |
| ss_100C_1v60 | Y | B1 | (!A1&!A2&!A3) | negative | 10 | 144.4 | 84.1 | 8.86 | -1.18 |
| ss_100C_1v60 | Y | B1 | (!A1&!A2&!A3) | negative | 40 | 436.8 | 235.7 | 9.32 | -1.07 |
| ff_n40C_1v95 | Y | A1 | - | negative | 2 | 75.7 | 42.8 | 13.63 | -0.43 |
| ff_n40C_1v95 | Y | A1 | - | negative | 10 | 156.7 | 82.5 | 14.09 | 0.18 |
| ff_n40C_1v95 | Y | A1 | - | negative | 40 | 454.2 | 224.8 | 14.34 | 0.05 |
| ff_n40C_1v95 | Y | A2 | - | negative | 2 | 85.7 | 45.3 | 16.39 | -0.28 |
| ff_n40C_1v95 | Y | A2 | - | negative | 10 | 166.0 | 85.1 | 16.67 | 0.31 |
| ff_n40C_1v95 | Y | A2 | - | negative | 40 | 462.9 | 227.4 | 16.79 | 0.10 |
| ff_n40C_1v95 | Y | A3 | - | negative | 2 | 94.5 | 45.6 | 18.98 | -0.26 |
| ff_n40C_1v95 | Y | A3 | - | negative | 10 | 174.5 | 85.4 | 19.12 | 0.29 |
| ff_n40C_1v95 | Y | A3 | - | negative | 40 | 471.3 | 227.7 | 19.15 | 0.11 |
| ff_n40C_1v95 | Y | B1 | (!A1&!A2&!A3) | negative | 2 | 44.5 | 21.3 | 12.18 | -3.11 |
| ff_n40C_1v95 | Y | B1 | (!A1&!A2&!A3) | negative | 10 | 97.2 | 42.6 | 12.47 | -2.08 |
| ff_n40C_1v95 | Y | B1 | (!A1&!A2&!A3) | negative | 40 | 293.3 | 113.4 | 12.73 | -2.19 |
| tt_100C_1v80 | Y | A1 | - | negative | 2 | 83.9 | 75.0 | 12.79 | 1.27 |
| tt_100C_1v80 | Y | A1 | - | negative | 10 | 169.9 | 144.3 | 13.01 | 1.17 |
| tt_100C_1v80 | Y | A1 | - | negative | 40 | 486.2 | 395.0 | 13.15 | 1.28 |
| tt_100C_1v80 | Y | A2 | - | negative | 2 | 94.6 | 81.8 | 15.32 | 1.38 |
| tt_100C_1v80 | Y | A2 | - | negative | 10 | 179.9 | 151.2 | 15.41 | 1.23 |
| tt_100C_1v80 | Y | A2 | - | negative | 40 | 496.0 | 401.8 | 15.47 | 1.33 |
| tt_100C_1v80 | Y | A3 | - | negative | 2 | 103.3 | 84.8 | 17.65 | 1.37 |
| tt_100C_1v80 | Y | A3 | - | negative | 10 | 189.0 | 154.1 | 17.66 | 1.22 |
| tt_100C_1v80 | Y | A3 | - | negative | 40 | 505.4 | 404.8 | 17.66 | 1.34 |
| tt_100C_1v80 | Y | B1 | (!A1&!A2&!A3) | negative | 2 | 47.3 | 31.7 | 11.22 | -1.89 |
| tt_100C_1v80 | Y | B1 | (!A1&!A2&!A3) | negative | 10 | 103.0 | 61.7 | 11.40 | -1.61 |
| tt_100C_1v80 | Y | B1 | (!A1&!A2&!A3) | negative | 40 | 309.6 | 170.6 | 11.57 | -1.46 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.3394 |
| ss_100C_1v60 | 1.6442 |
| ff_n40C_1v95 | 0.1495 |
| tt_100C_1v80 | 11.3598 |

## Devices (schematic netlist)

```
.subckt urow272__a31oi_1 A1 A2 A3 B1 VGND VNB VPB VPWR Y
XMN0_0 Y A1 m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.55 nf=1 m=1
XMN0_1 m1 A2 m2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.55 nf=1 m=1
XMN0_2 m2 A3 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.55 nf=1 m=1
XMN0_3 Y B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.55 nf=1 m=1
XMP0_0 n1 B1 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_1 VPWR A1 n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_2 VPWR A2 n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_3 VPWR A3 n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
