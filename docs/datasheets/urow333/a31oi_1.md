# urow333__a31oi_1

![layout](img/a31oi_1.svg) ![symbol](img/a31oi_1.sym.svg)

Size 2.88 x 3.33 um (6 sites of urow333_site), area 9.5904 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A1 | input | signal | 3.80 |
| A2 | input | signal | 3.82 |
| A3 | input | signal | 3.81 |
| B1 | input | signal | 3.85 |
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
| tt_025C_1v80 | Y | A1 | - | negative | 2 | 85.6 | 50.4 | 15.51 | 0.55 |
| tt_025C_1v80 | Y | A1 | - | negative | 10 | 160.9 | 89.7 | 15.80 | 0.47 |
| tt_025C_1v80 | Y | A1 | - | negative | 40 | 436.1 | 229.6 | 15.79 | 0.46 |
| tt_025C_1v80 | Y | A2 | - | negative | 2 | 100.2 | 56.0 | 19.20 | 0.82 |
| tt_025C_1v80 | Y | A2 | - | negative | 10 | 174.7 | 95.2 | 19.30 | 0.57 |
| tt_025C_1v80 | Y | A2 | - | negative | 40 | 449.3 | 235.1 | 19.13 | 0.45 |
| tt_025C_1v80 | Y | A3 | - | negative | 2 | 112.5 | 58.2 | 22.61 | 0.99 |
| tt_025C_1v80 | Y | A3 | - | negative | 10 | 187.0 | 97.4 | 22.57 | 0.58 |
| tt_025C_1v80 | Y | A3 | - | negative | 40 | 461.8 | 237.3 | 22.30 | 0.55 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2&!A3) | negative | 2 | 48.5 | 24.5 | 14.16 | -2.79 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2&!A3) | negative | 10 | 96.7 | 43.4 | 14.36 | -2.41 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2&!A3) | negative | 40 | 275.3 | 107.3 | 14.39 | -2.41 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2&A3) | negative | 2 | 52.2 | 24.6 | 14.16 | -2.79 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2&A3) | negative | 10 | 106.8 | 43.5 | 14.36 | -2.41 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2&A3) | negative | 40 | 308.7 | 107.4 | 14.39 | -2.41 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&!A3) | negative | 2 | 52.2 | 24.6 | 14.16 | -2.79 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&!A3) | negative | 10 | 106.8 | 43.5 | 14.36 | -2.41 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&!A3) | negative | 40 | 308.7 | 107.4 | 14.39 | -2.41 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&A3) | negative | 2 | 63.0 | 24.8 | 14.16 | -2.79 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&A3) | negative | 10 | 137.7 | 43.6 | 14.36 | -2.41 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&A3) | negative | 40 | 413.2 | 107.5 | 14.39 | -2.41 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&!A3) | negative | 2 | 63.3 | 25.1 | 14.16 | -2.79 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&!A3) | negative | 10 | 118.1 | 43.9 | 14.36 | -2.41 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&!A3) | negative | 40 | 319.6 | 108.2 | 14.39 | -2.41 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&A3) | negative | 2 | 78.5 | 25.3 | 14.16 | -2.79 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&A3) | negative | 10 | 153.2 | 44.1 | 14.36 | -2.41 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&A3) | negative | 40 | 428.7 | 108.4 | 14.39 | -2.41 |
| tt_025C_1v80 | Y | B1 | (A1&A2&!A3) | negative | 2 | 92.3 | 25.3 | 14.16 | -2.79 |
| tt_025C_1v80 | Y | B1 | (A1&A2&!A3) | negative | 10 | 167.7 | 44.1 | 14.36 | -2.41 |
| tt_025C_1v80 | Y | B1 | (A1&A2&!A3) | negative | 40 | 443.8 | 108.4 | 14.39 | -2.41 |
| ss_100C_1v60 | Y | A1 | - | negative | 2 | 113.7 | 82.9 | 12.97 | 0.97 |
| ss_100C_1v60 | Y | A1 | - | negative | 10 | 211.4 | 148.2 | 13.11 | 1.07 |
| ss_100C_1v60 | Y | A1 | - | negative | 40 | 571.4 | 382.4 | 13.22 | 1.20 |
| ss_100C_1v60 | Y | A2 | - | negative | 2 | 132.7 | 93.9 | 15.92 | 1.10 |
| ss_100C_1v60 | Y | A2 | - | negative | 10 | 229.9 | 159.1 | 15.93 | 1.15 |
| ss_100C_1v60 | Y | A2 | - | negative | 40 | 589.6 | 393.3 | 15.99 | 1.25 |
| ss_100C_1v60 | Y | A3 | - | negative | 2 | 147.8 | 98.9 | 18.59 | 1.10 |
| ss_100C_1v60 | Y | A3 | - | negative | 10 | 245.8 | 164.2 | 18.54 | 1.15 |
| ss_100C_1v60 | Y | A3 | - | negative | 40 | 606.4 | 398.3 | 18.54 | 1.26 |
| ss_100C_1v60 | Y | B1 | (!A1&!A2&!A3) | negative | 2 | 61.9 | 35.1 | 11.83 | -2.10 |
| ss_100C_1v60 | Y | B1 | (!A1&!A2&!A3) | negative | 10 | 124.8 | 61.0 | 11.98 | -1.64 |
| ss_100C_1v60 | Y | B1 | (!A1&!A2&!A3) | negative | 40 | 356.2 | 155.3 | 12.17 | -1.49 |
| ff_n40C_1v95 | Y | A1 | - | negative | 2 | 70.8 | 34.6 | 17.28 | -0.43 |
| ff_n40C_1v95 | Y | A1 | - | negative | 10 | 134.8 | 61.2 | 18.00 | -0.04 |
| ff_n40C_1v95 | Y | A1 | - | negative | 40 | 368.6 | 155.5 | 18.72 | -0.26 |
| ff_n40C_1v95 | Y | A2 | - | negative | 2 | 83.0 | 37.4 | 21.55 | -0.21 |
| ff_n40C_1v95 | Y | A2 | - | negative | 10 | 146.2 | 64.2 | 22.01 | 0.07 |
| ff_n40C_1v95 | Y | A2 | - | negative | 40 | 379.1 | 158.5 | 22.52 | -0.19 |
| ff_n40C_1v95 | Y | A3 | - | negative | 2 | 93.7 | 37.8 | 25.55 | -0.21 |
| ff_n40C_1v95 | Y | A3 | - | negative | 10 | 156.6 | 64.6 | 25.82 | 0.07 |
| ff_n40C_1v95 | Y | A3 | - | negative | 40 | 389.2 | 158.9 | 26.15 | -0.19 |
| ff_n40C_1v95 | Y | B1 | (!A1&!A2&!A3) | negative | 2 | 41.7 | 17.2 | 15.95 | -3.75 |
| ff_n40C_1v95 | Y | B1 | (!A1&!A2&!A3) | negative | 10 | 82.8 | 32.9 | 16.35 | -2.88 |
| ff_n40C_1v95 | Y | B1 | (!A1&!A2&!A3) | negative | 40 | 236.2 | 80.7 | 17.03 | -3.03 |
| tt_100C_1v80 | Y | A1 | - | negative | 2 | 80.2 | 58.5 | 16.61 | 1.07 |
| tt_100C_1v80 | Y | A1 | - | negative | 10 | 149.4 | 103.9 | 16.65 | 1.08 |
| tt_100C_1v80 | Y | A1 | - | negative | 40 | 402.2 | 266.0 | 16.77 | 1.27 |
| tt_100C_1v80 | Y | A2 | - | negative | 2 | 93.5 | 65.3 | 20.55 | 1.28 |
| tt_100C_1v80 | Y | A2 | - | negative | 10 | 162.0 | 110.6 | 20.35 | 1.19 |
| tt_100C_1v80 | Y | A2 | - | negative | 40 | 414.2 | 272.7 | 20.39 | 1.48 |
| tt_100C_1v80 | Y | A3 | - | negative | 2 | 104.4 | 68.2 | 24.12 | 1.30 |
| tt_100C_1v80 | Y | A3 | - | negative | 10 | 173.1 | 113.5 | 23.81 | 1.18 |
| tt_100C_1v80 | Y | A3 | - | negative | 40 | 425.6 | 275.6 | 23.75 | 2.21 |
| tt_100C_1v80 | Y | B1 | (!A1&!A2&!A3) | negative | 2 | 45.1 | 26.1 | 15.09 | -2.79 |
| tt_100C_1v80 | Y | B1 | (!A1&!A2&!A3) | negative | 10 | 89.7 | 46.7 | 14.97 | -2.32 |
| tt_100C_1v80 | Y | B1 | (!A1&!A2&!A3) | negative | 40 | 255.0 | 117.9 | 15.19 | -1.65 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.3595 |
| ss_100C_1v60 | 1.6621 |
| ff_n40C_1v95 | 0.1599 |
| tt_100C_1v80 | 12.8280 |

## Devices (schematic netlist)

```
.subckt urow333__a31oi_1 A1 A2 A3 B1 VGND VNB VPB VPWR Y
XMN0_0 Y A1 m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.825 nf=1 m=1
XMN0_1 m1 A2 m2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.825 nf=1 m=1
XMN0_2 m2 A3 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.825 nf=1 m=1
XMN0_3 Y B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.825 nf=1 m=1
XMP0_0 n1 B1 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_1 VPWR A1 n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_2 VPWR A2 n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_3 VPWR A3 n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
