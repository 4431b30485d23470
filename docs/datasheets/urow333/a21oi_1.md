# urow333__a21oi_1

![layout](img/a21oi_1.svg) ![symbol](img/a21oi_1.sym.svg)

Size 2.40 x 3.33 um (5 sites of urow333_site), area 7.9920 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A1 | input | signal | 3.87 |
| A2 | input | signal | 3.88 |
| B1 | input | signal | 3.90 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Y | output | signal |  |

## Function

- Y = (!A1&!B1) | (!A2&!B1)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | Y | A1 | - | negative | 2 | 82.9 | 39.6 | 15.04 | -0.32 |
| tt_025C_1v80 | Y | A1 | - | negative | 10 | 158.2 | 68.1 | 15.36 | -0.57 |
| tt_025C_1v80 | Y | A1 | - | negative | 40 | 433.6 | 169.7 | 15.71 | 0.13 |
| tt_025C_1v80 | Y | A2 | - | negative | 2 | 96.9 | 41.5 | 18.61 | -0.06 |
| tt_025C_1v80 | Y | A2 | - | negative | 10 | 171.0 | 70.2 | 18.70 | -0.17 |
| tt_025C_1v80 | Y | A2 | - | negative | 40 | 445.6 | 171.9 | 18.84 | 0.27 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2) | negative | 2 | 51.8 | 24.4 | 13.05 | -3.07 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2) | negative | 10 | 106.6 | 43.3 | 13.31 | -2.85 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2) | negative | 40 | 308.4 | 107.2 | 13.68 | -2.14 |
| tt_025C_1v80 | Y | B1 | (!A1&A2) | negative | 2 | 62.7 | 24.6 | 13.05 | -3.07 |
| tt_025C_1v80 | Y | B1 | (!A1&A2) | negative | 10 | 137.6 | 43.4 | 13.31 | -2.85 |
| tt_025C_1v80 | Y | B1 | (!A1&A2) | negative | 40 | 413.3 | 107.4 | 13.68 | -2.14 |
| tt_025C_1v80 | Y | B1 | (A1&!A2) | negative | 2 | 78.2 | 25.1 | 13.05 | -3.07 |
| tt_025C_1v80 | Y | B1 | (A1&!A2) | negative | 10 | 153.2 | 43.9 | 13.31 | -2.85 |
| tt_025C_1v80 | Y | B1 | (A1&!A2) | negative | 40 | 428.8 | 108.2 | 13.68 | -2.14 |
| ss_100C_1v60 | Y | A1 | - | negative | 2 | 110.2 | 60.9 | 12.48 | 0.51 |
| ss_100C_1v60 | Y | A1 | - | negative | 10 | 208.3 | 106.6 | 12.76 | 0.61 |
| ss_100C_1v60 | Y | A1 | - | negative | 40 | 568.4 | 269.4 | 12.86 | 0.98 |
| ss_100C_1v60 | Y | A2 | - | negative | 2 | 128.2 | 65.8 | 15.32 | 0.71 |
| ss_100C_1v60 | Y | A2 | - | negative | 10 | 225.3 | 111.5 | 15.43 | 0.76 |
| ss_100C_1v60 | Y | A2 | - | negative | 40 | 585.1 | 274.3 | 15.44 | 1.11 |
| ss_100C_1v60 | Y | B1 | (!A1&!A2) | negative | 2 | 66.8 | 34.9 | 10.83 | -2.08 |
| ss_100C_1v60 | Y | B1 | (!A1&!A2) | negative | 10 | 138.6 | 60.8 | 11.11 | -1.62 |
| ss_100C_1v60 | Y | B1 | (!A1&!A2) | negative | 40 | 401.8 | 155.2 | 11.25 | -1.21 |
| ff_n40C_1v95 | Y | A1 | - | negative | 2 | 68.6 | 27.9 | 16.78 | -1.34 |
| ff_n40C_1v95 | Y | A1 | - | negative | 10 | 132.4 | 48.5 | 17.21 | -1.16 |
| ff_n40C_1v95 | Y | A1 | - | negative | 40 | 366.3 | 119.5 | 17.15 | -0.69 |
| ff_n40C_1v95 | Y | A2 | - | negative | 2 | 80.4 | 28.7 | 20.94 | -1.06 |
| ff_n40C_1v95 | Y | A2 | - | negative | 10 | 143.1 | 49.3 | 21.08 | -0.93 |
| ff_n40C_1v95 | Y | A2 | - | negative | 40 | 376.0 | 120.4 | 20.70 | -0.53 |
| ff_n40C_1v95 | Y | B1 | (!A1&!A2) | negative | 2 | 44.0 | 17.1 | 14.70 | -4.03 |
| ff_n40C_1v95 | Y | B1 | (!A1&!A2) | negative | 10 | 90.4 | 32.9 | 14.93 | -3.32 |
| ff_n40C_1v95 | Y | B1 | (!A1&!A2) | negative | 40 | 263.4 | 80.6 | 14.84 | -2.84 |
| tt_100C_1v80 | Y | A1 | - | negative | 2 | 77.7 | 44.6 | 15.79 | 0.70 |
| tt_100C_1v80 | Y | A1 | - | negative | 10 | 146.8 | 77.2 | 16.15 | -0.95 |
| tt_100C_1v80 | Y | A1 | - | negative | 40 | 400.0 | 193.3 | 16.31 | 0.30 |
| tt_100C_1v80 | Y | A2 | - | negative | 2 | 90.4 | 47.0 | 19.55 | 0.35 |
| tt_100C_1v80 | Y | A2 | - | negative | 10 | 158.6 | 79.7 | 19.69 | 2.59 |
| tt_100C_1v80 | Y | A2 | - | negative | 40 | 410.9 | 195.8 | 19.65 | 0.66 |
| tt_100C_1v80 | Y | B1 | (!A1&!A2) | negative | 2 | 48.1 | 26.0 | 13.54 | -2.55 |
| tt_100C_1v80 | Y | B1 | (!A1&!A2) | negative | 10 | 98.6 | 46.6 | 13.81 | -1.66 |
| tt_100C_1v80 | Y | B1 | (!A1&!A2) | negative | 40 | 285.2 | 117.8 | 13.97 | -2.26 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.3211 |
| ss_100C_1v60 | 1.5933 |
| ff_n40C_1v95 | 0.1312 |
| tt_100C_1v80 | 12.2535 |

## Devices (schematic netlist)

```
.subckt urow333__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
XMN0_0 Y A1 m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.825 nf=1 m=1
XMN0_1 m1 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.825 nf=1 m=1
XMN0_2 Y B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.825 nf=1 m=1
XMP0_0 n1 B1 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_1 VPWR A1 n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_2 VPWR A2 n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
