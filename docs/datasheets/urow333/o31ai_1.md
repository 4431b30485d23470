# urow333__o31ai_1

![layout](img/o31ai_1.svg) ![symbol](img/o31ai_1.sym.svg)

Size 2.88 x 3.33 um (6 sites of urow333_site), area 9.5904 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A1 | input | signal | 4.18 |
| A2 | input | signal | 4.12 |
| A3 | input | signal | 4.14 |
| B1 | input | signal | 4.27 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Y | output | signal |  |

## Function

- Y = (!A1&!A2&!A3) | (!B1)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | Y | A1 | - | negative | 2 | 170.9 | 42.1 | 23.05 | 3.57 |
| tt_025C_1v80 | Y | A1 | - | negative | 10 | 285.0 | 67.1 | 22.92 | 4.20 |
| tt_025C_1v80 | Y | A1 | - | negative | 40 | 705.9 | 153.6 | 22.97 | 3.73 |
| tt_025C_1v80 | Y | A2 | - | negative | 2 | 160.6 | 41.5 | 20.68 | 2.21 |
| tt_025C_1v80 | Y | A2 | - | negative | 10 | 274.6 | 65.0 | 20.56 | 2.87 |
| tt_025C_1v80 | Y | A2 | - | negative | 40 | 695.6 | 149.7 | 20.59 | 2.39 |
| tt_025C_1v80 | Y | A3 | - | negative | 2 | 133.5 | 36.5 | 18.12 | -0.12 |
| tt_025C_1v80 | Y | A3 | - | negative | 10 | 248.0 | 59.6 | 18.05 | 1.18 |
| tt_025C_1v80 | Y | A3 | - | negative | 40 | 669.4 | 143.8 | 18.10 | 0.72 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2&A3) | negative | 2 | 42.1 | 28.9 | 12.09 | -0.36 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2&A3) | negative | 10 | 78.2 | 52.5 | 12.25 | 0.98 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2&A3) | negative | 40 | 210.5 | 136.7 | 12.58 | 0.68 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&!A3) | negative | 2 | 42.7 | 34.9 | 12.09 | -0.36 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&!A3) | negative | 10 | 78.9 | 58.5 | 12.25 | 0.98 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&!A3) | negative | 40 | 211.3 | 143.3 | 12.58 | 0.68 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&A3) | negative | 2 | 41.9 | 25.7 | 12.09 | -0.36 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&A3) | negative | 10 | 77.8 | 45.4 | 12.25 | 0.98 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&A3) | negative | 40 | 210.1 | 113.0 | 12.58 | 0.68 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&!A3) | negative | 2 | 42.7 | 36.5 | 12.09 | -0.36 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&!A3) | negative | 10 | 78.8 | 61.4 | 12.25 | 0.98 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&!A3) | negative | 40 | 211.2 | 148.1 | 12.58 | 0.68 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&A3) | negative | 2 | 41.9 | 25.7 | 12.09 | -0.36 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&A3) | negative | 10 | 77.8 | 45.4 | 12.25 | 0.98 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&A3) | negative | 40 | 210.1 | 113.0 | 12.58 | 0.68 |
| tt_025C_1v80 | Y | B1 | (A1&A2&!A3) | negative | 2 | 42.4 | 30.6 | 12.09 | -0.36 |
| tt_025C_1v80 | Y | B1 | (A1&A2&!A3) | negative | 10 | 78.5 | 50.0 | 12.25 | 0.98 |
| tt_025C_1v80 | Y | B1 | (A1&A2&!A3) | negative | 40 | 210.8 | 118.2 | 12.58 | 0.68 |
| tt_025C_1v80 | Y | B1 | (A1&A2&A3) | negative | 2 | 41.8 | 24.7 | 12.09 | -0.36 |
| tt_025C_1v80 | Y | B1 | (A1&A2&A3) | negative | 10 | 77.7 | 43.2 | 12.25 | 0.98 |
| tt_025C_1v80 | Y | B1 | (A1&A2&A3) | negative | 40 | 209.9 | 105.9 | 12.58 | 0.68 |
| ss_100C_1v60 | Y | A1 | - | negative | 2 | 232.1 | 65.2 | 18.77 | 3.70 |
| ss_100C_1v60 | Y | A1 | - | negative | 10 | 383.2 | 104.6 | 18.85 | 3.71 |
| ss_100C_1v60 | Y | A1 | - | negative | 40 | 940.8 | 240.9 | 18.69 | 3.61 |
| ss_100C_1v60 | Y | A2 | - | negative | 2 | 217.8 | 63.6 | 16.84 | 2.41 |
| ss_100C_1v60 | Y | A2 | - | negative | 10 | 369.0 | 100.4 | 16.89 | 2.48 |
| ss_100C_1v60 | Y | A2 | - | negative | 40 | 926.6 | 234.0 | 16.73 | 2.31 |
| ss_100C_1v60 | Y | A3 | - | negative | 2 | 180.6 | 55.2 | 14.73 | 0.40 |
| ss_100C_1v60 | Y | A3 | - | negative | 10 | 332.3 | 91.3 | 14.85 | 0.83 |
| ss_100C_1v60 | Y | A3 | - | negative | 40 | 890.3 | 224.2 | 14.71 | 0.64 |
| ss_100C_1v60 | Y | B1 | (!A1&!A2&A3) | negative | 2 | 52.3 | 42.9 | 9.84 | 0.31 |
| ss_100C_1v60 | Y | B1 | (!A1&!A2&A3) | negative | 10 | 98.4 | 79.0 | 10.17 | 0.80 |
| ss_100C_1v60 | Y | B1 | (!A1&!A2&A3) | negative | 40 | 267.1 | 212.0 | 10.22 | 0.80 |
| ff_n40C_1v95 | Y | A1 | - | negative | 2 | 137.0 | 29.3 | 25.76 | 3.53 |
| ff_n40C_1v95 | Y | A1 | - | negative | 10 | 231.2 | 47.4 | 26.02 | 3.02 |
| ff_n40C_1v95 | Y | A1 | - | negative | 40 | 579.5 | 108.6 | 26.34 | 2.72 |
| ff_n40C_1v95 | Y | A2 | - | negative | 2 | 128.6 | 29.1 | 23.12 | 2.14 |
| ff_n40C_1v95 | Y | A2 | - | negative | 10 | 222.9 | 46.3 | 23.37 | 1.78 |
| ff_n40C_1v95 | Y | A2 | - | negative | 40 | 571.2 | 106.1 | 23.67 | 1.47 |
| ff_n40C_1v95 | Y | A3 | - | negative | 2 | 107.0 | 25.4 | 20.27 | -0.35 |
| ff_n40C_1v95 | Y | A3 | - | negative | 10 | 201.4 | 42.7 | 20.54 | -0.06 |
| ff_n40C_1v95 | Y | A3 | - | negative | 40 | 550.0 | 102.2 | 20.92 | -0.22 |
| ff_n40C_1v95 | Y | B1 | (!A1&!A2&A3) | negative | 2 | 36.9 | 20.1 | 13.51 | -0.70 |
| ff_n40C_1v95 | Y | B1 | (!A1&!A2&A3) | negative | 10 | 69.1 | 38.3 | 13.96 | -0.45 |
| ff_n40C_1v95 | Y | B1 | (!A1&!A2&A3) | negative | 40 | 187.7 | 97.7 | 14.67 | -0.46 |
| tt_100C_1v80 | Y | A1 | - | negative | 2 | 159.5 | 47.5 | 24.16 | 4.49 |
| tt_100C_1v80 | Y | A1 | - | negative | 10 | 263.5 | 76.2 | 24.66 | 4.54 |
| tt_100C_1v80 | Y | A1 | - | negative | 40 | 647.1 | 175.2 | 25.25 | 4.48 |
| tt_100C_1v80 | Y | A2 | - | negative | 2 | 148.5 | 46.4 | 21.45 | 2.84 |
| tt_100C_1v80 | Y | A2 | - | negative | 10 | 252.6 | 73.2 | 21.91 | 2.97 |
| tt_100C_1v80 | Y | A2 | - | negative | 40 | 636.2 | 170.1 | 22.46 | 2.87 |
| tt_100C_1v80 | Y | A3 | - | negative | 2 | 121.8 | 40.0 | 18.56 | 0.27 |
| tt_100C_1v80 | Y | A3 | - | negative | 10 | 226.1 | 66.5 | 19.05 | 0.97 |
| tt_100C_1v80 | Y | A3 | - | negative | 40 | 610.0 | 162.9 | 19.65 | 0.90 |
| tt_100C_1v80 | Y | B1 | (!A1&!A2&A3) | negative | 2 | 39.3 | 31.5 | 12.41 | 0.12 |
| tt_100C_1v80 | Y | B1 | (!A1&!A2&A3) | negative | 10 | 73.1 | 58.2 | 13.11 | 0.80 |
| tt_100C_1v80 | Y | B1 | (!A1&!A2&A3) | negative | 40 | 196.8 | 154.7 | 13.98 | 0.87 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.3807 |
| ss_100C_1v60 | 1.7643 |
| ff_n40C_1v95 | 0.1631 |
| tt_100C_1v80 | 13.7196 |

## Devices (schematic netlist)

```
.subckt urow333__o31ai_1 A1 A2 A3 B1 VGND VNB VPB VPWR Y
XMN0_0 Y B1 m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_1 m1 A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_2 m1 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_3 m1 A3 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMP0_0 VPWR B1 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_1 n1 A3 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_2 n2 A2 n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_3 VPWR A1 n2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
