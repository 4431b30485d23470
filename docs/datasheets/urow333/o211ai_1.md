# urow333__o211ai_1

![layout](img/o211ai_1.svg) ![symbol](img/o211ai_1.sym.svg)

Size 2.88 x 3.33 um (6 sites of urow333_site), area 9.5904 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A1 | input | signal | 4.17 |
| A2 | input | signal | 4.22 |
| B1 | input | signal | 4.28 |
| C1 | input | signal | 4.30 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Y | output | signal |  |

## Function

- Y = (!A1&!A2) | (!B1) | (!C1)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | Y | A1 | - | negative | 2 | 122.1 | 54.3 | 23.77 | 1.50 |
| tt_025C_1v80 | Y | A1 | - | negative | 10 | 197.4 | 86.2 | 24.05 | 2.38 |
| tt_025C_1v80 | Y | A1 | - | negative | 40 | 472.9 | 202.5 | 24.38 | 1.71 |
| tt_025C_1v80 | Y | A2 | - | negative | 2 | 109.8 | 47.6 | 21.23 | 0.31 |
| tt_025C_1v80 | Y | A2 | - | negative | 10 | 185.3 | 79.2 | 21.51 | 1.60 |
| tt_025C_1v80 | Y | A2 | - | negative | 40 | 461.1 | 195.0 | 21.84 | 1.21 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&C1) | negative | 2 | 50.9 | 40.9 | 15.64 | -0.09 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&C1) | negative | 10 | 86.8 | 72.5 | 16.07 | 1.24 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&C1) | negative | 40 | 218.8 | 188.3 | 16.59 | 0.78 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&C1) | negative | 2 | 51.6 | 49.0 | 15.64 | -0.09 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&C1) | negative | 10 | 87.5 | 81.2 | 16.07 | 1.24 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&C1) | negative | 40 | 219.5 | 197.7 | 16.59 | 0.78 |
| tt_025C_1v80 | Y | B1 | (A1&A2&C1) | negative | 2 | 50.6 | 36.6 | 15.64 | -0.09 |
| tt_025C_1v80 | Y | B1 | (A1&A2&C1) | negative | 10 | 86.4 | 63.8 | 16.07 | 1.24 |
| tt_025C_1v80 | Y | B1 | (A1&A2&C1) | negative | 40 | 218.4 | 163.0 | 16.59 | 0.78 |
| tt_025C_1v80 | Y | C1 | (!A1&A2&B1) | negative | 2 | 42.9 | 35.5 | 11.28 | -0.61 |
| tt_025C_1v80 | Y | C1 | (!A1&A2&B1) | negative | 10 | 79.2 | 67.1 | 11.97 | 0.91 |
| tt_025C_1v80 | Y | C1 | (!A1&A2&B1) | negative | 40 | 211.5 | 183.0 | 12.70 | 0.51 |
| tt_025C_1v80 | Y | C1 | (A1&!A2&B1) | negative | 2 | 43.5 | 43.6 | 11.28 | -0.61 |
| tt_025C_1v80 | Y | C1 | (A1&!A2&B1) | negative | 10 | 79.8 | 75.8 | 11.97 | 0.91 |
| tt_025C_1v80 | Y | C1 | (A1&!A2&B1) | negative | 40 | 212.2 | 192.4 | 12.70 | 0.51 |
| tt_025C_1v80 | Y | C1 | (A1&A2&B1) | negative | 2 | 42.8 | 32.8 | 11.28 | -0.61 |
| tt_025C_1v80 | Y | C1 | (A1&A2&B1) | negative | 10 | 79.0 | 60.1 | 11.97 | 0.91 |
| tt_025C_1v80 | Y | C1 | (A1&A2&B1) | negative | 40 | 211.3 | 159.3 | 12.70 | 0.51 |
| ss_100C_1v60 | Y | A1 | - | negative | 2 | 160.3 | 88.7 | 20.11 | 1.96 |
| ss_100C_1v60 | Y | A1 | - | negative | 10 | 259.6 | 141.1 | 19.81 | 2.08 |
| ss_100C_1v60 | Y | A1 | - | negative | 40 | 621.5 | 332.8 | 19.57 | 2.42 |
| ss_100C_1v60 | Y | A2 | - | negative | 2 | 144.0 | 76.8 | 17.95 | 0.82 |
| ss_100C_1v60 | Y | A2 | - | negative | 10 | 243.4 | 128.6 | 17.58 | 1.30 |
| ss_100C_1v60 | Y | A2 | - | negative | 40 | 605.6 | 319.6 | 17.53 | 1.47 |
| ss_100C_1v60 | Y | B1 | (!A1&A2&C1) | negative | 2 | 63.6 | 65.6 | 13.55 | 0.57 |
| ss_100C_1v60 | Y | B1 | (!A1&A2&C1) | negative | 10 | 109.4 | 117.3 | 13.23 | 1.00 |
| ss_100C_1v60 | Y | B1 | (!A1&A2&C1) | negative | 40 | 277.9 | 308.3 | 13.24 | 1.15 |
| ss_100C_1v60 | Y | C1 | (!A1&A2&B1) | negative | 2 | 53.4 | 54.8 | 10.03 | 0.12 |
| ss_100C_1v60 | Y | C1 | (!A1&A2&B1) | negative | 10 | 99.6 | 106.8 | 9.99 | 0.73 |
| ss_100C_1v60 | Y | C1 | (!A1&A2&B1) | negative | 40 | 268.2 | 298.0 | 10.05 | 1.10 |
| ff_n40C_1v95 | Y | A1 | - | negative | 2 | 101.5 | 36.2 | 27.16 | 0.78 |
| ff_n40C_1v95 | Y | A1 | - | negative | 10 | 164.9 | 58.2 | 27.27 | -0.23 |
| ff_n40C_1v95 | Y | A1 | - | negative | 40 | 398.0 | 137.2 | 27.02 | 1.06 |
| ff_n40C_1v95 | Y | A2 | - | negative | 2 | 91.2 | 32.0 | 24.28 | -0.37 |
| ff_n40C_1v95 | Y | A2 | - | negative | 10 | 154.6 | 53.8 | 24.43 | -0.55 |
| ff_n40C_1v95 | Y | A2 | - | negative | 40 | 387.9 | 132.5 | 24.28 | 0.78 |
| ff_n40C_1v95 | Y | B1 | (!A1&A2&C1) | negative | 2 | 44.6 | 27.7 | 17.93 | -0.92 |
| ff_n40C_1v95 | Y | B1 | (!A1&A2&C1) | negative | 10 | 76.6 | 50.1 | 18.22 | -1.27 |
| ff_n40C_1v95 | Y | B1 | (!A1&A2&C1) | negative | 40 | 194.8 | 128.9 | 18.18 | 0.17 |
| ff_n40C_1v95 | Y | C1 | (!A1&A2&B1) | negative | 2 | 37.5 | 24.6 | 12.99 | -1.46 |
| ff_n40C_1v95 | Y | C1 | (!A1&A2&B1) | negative | 10 | 69.9 | 47.2 | 13.52 | -1.65 |
| ff_n40C_1v95 | Y | C1 | (!A1&A2&B1) | negative | 40 | 188.6 | 125.8 | 13.80 | -0.12 |
| tt_100C_1v80 | Y | A1 | - | negative | 2 | 112.3 | 62.4 | 25.08 | 2.19 |
| tt_100C_1v80 | Y | A1 | - | negative | 10 | 181.7 | 99.4 | 25.64 | 2.37 |
| tt_100C_1v80 | Y | A1 | - | negative | 40 | 435.0 | 234.5 | 25.39 | 2.49 |
| tt_100C_1v80 | Y | A2 | - | negative | 2 | 100.4 | 53.8 | 22.18 | 0.34 |
| tt_100C_1v80 | Y | A2 | - | negative | 10 | 169.9 | 90.5 | 22.78 | 1.55 |
| tt_100C_1v80 | Y | A2 | - | negative | 40 | 423.3 | 225.3 | 22.52 | 1.83 |
| tt_100C_1v80 | Y | B1 | (!A1&A2&C1) | negative | 2 | 47.5 | 45.8 | 16.42 | 0.03 |
| tt_100C_1v80 | Y | B1 | (!A1&A2&C1) | negative | 10 | 81.0 | 82.5 | 17.10 | 1.07 |
| tt_100C_1v80 | Y | B1 | (!A1&A2&C1) | negative | 40 | 204.4 | 217.3 | 16.98 | 1.41 |
| tt_100C_1v80 | Y | C1 | (!A1&A2&B1) | negative | 2 | 40.1 | 39.4 | 11.89 | -0.45 |
| tt_100C_1v80 | Y | C1 | (!A1&A2&B1) | negative | 10 | 73.9 | 76.1 | 12.96 | 0.72 |
| tt_100C_1v80 | Y | C1 | (!A1&A2&B1) | negative | 40 | 197.6 | 211.0 | 12.86 | 1.13 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.3384 |
| ss_100C_1v60 | 1.4555 |
| ff_n40C_1v95 | 0.1594 |
| tt_100C_1v80 | 11.3267 |

## Devices (schematic netlist)

```
.subckt urow333__o211ai_1 A1 A2 B1 C1 VGND VNB VPB VPWR Y
XMN0_0 Y C1 m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_1 m1 B1 m2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_2 m2 A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_3 m2 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMP0_0 VPWR C1 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_1 VPWR B1 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_2 n1 A2 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_3 VPWR A1 n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
