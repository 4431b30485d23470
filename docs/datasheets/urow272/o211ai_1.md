# urow272__o211ai_1

![layout](img/o211ai_1.svg) ![symbol](img/o211ai_1.sym.svg)

Size 2.76 x 2.72 um (6 sites of urow272_site), area 7.5072 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A1 | input | signal | 3.13 |
| A2 | input | signal | 3.18 |
| B1 | input | signal | 3.23 |
| C1 | input | signal | 3.25 |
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
| tt_025C_1v80 | Y | A1 | - | negative | 2 | 120.0 | 65.3 | 17.46 | 1.27 |
| tt_025C_1v80 | Y | A1 | - | negative | 10 | 214.4 | 114.3 | 16.90 | 1.26 |
| tt_025C_1v80 | Y | A1 | - | negative | 40 | 561.7 | 293.9 | 17.53 | 1.70 |
| tt_025C_1v80 | Y | A2 | - | negative | 2 | 107.6 | 56.6 | 15.40 | 0.33 |
| tt_025C_1v80 | Y | A2 | - | negative | 10 | 202.3 | 105.1 | 14.91 | 0.80 |
| tt_025C_1v80 | Y | A2 | - | negative | 40 | 549.7 | 284.3 | 15.54 | 1.30 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&C1) | negative | 2 | 51.4 | 49.2 | 11.71 | -0.01 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&C1) | negative | 10 | 96.3 | 97.8 | 11.26 | 0.39 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&C1) | negative | 40 | 261.9 | 276.9 | 12.05 | 0.96 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&C1) | negative | 2 | 52.1 | 59.7 | 11.71 | -0.01 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&C1) | negative | 10 | 97.0 | 109.1 | 11.26 | 0.39 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&C1) | negative | 40 | 262.7 | 288.9 | 12.05 | 0.96 |
| tt_025C_1v80 | Y | B1 | (A1&A2&C1) | negative | 2 | 51.1 | 43.8 | 11.71 | -0.01 |
| tt_025C_1v80 | Y | B1 | (A1&A2&C1) | negative | 10 | 95.9 | 85.3 | 11.26 | 0.39 |
| tt_025C_1v80 | Y | B1 | (A1&A2&C1) | negative | 40 | 261.6 | 238.5 | 12.05 | 0.96 |
| tt_025C_1v80 | Y | C1 | (!A1&A2&B1) | negative | 2 | 45.0 | 43.9 | 8.93 | -0.38 |
| tt_025C_1v80 | Y | C1 | (!A1&A2&B1) | negative | 10 | 90.2 | 92.5 | 8.70 | 0.13 |
| tt_025C_1v80 | Y | C1 | (!A1&A2&B1) | negative | 40 | 256.0 | 271.7 | 9.55 | 0.75 |
| tt_025C_1v80 | Y | C1 | (A1&!A2&B1) | negative | 2 | 45.7 | 54.3 | 8.93 | -0.38 |
| tt_025C_1v80 | Y | C1 | (A1&!A2&B1) | negative | 10 | 90.9 | 103.8 | 8.70 | 0.13 |
| tt_025C_1v80 | Y | C1 | (A1&!A2&B1) | negative | 40 | 256.8 | 283.7 | 9.55 | 0.75 |
| tt_025C_1v80 | Y | C1 | (A1&A2&B1) | negative | 2 | 44.9 | 40.2 | 8.93 | -0.38 |
| tt_025C_1v80 | Y | C1 | (A1&A2&B1) | negative | 10 | 90.0 | 81.8 | 8.70 | 0.13 |
| tt_025C_1v80 | Y | C1 | (A1&A2&B1) | negative | 40 | 255.9 | 235.0 | 9.55 | 0.75 |
| ss_100C_1v60 | Y | A1 | - | negative | 2 | 157.1 | 111.7 | 14.29 | 1.70 |
| ss_100C_1v60 | Y | A1 | - | negative | 10 | 281.8 | 195.7 | 14.50 | 2.30 |
| ss_100C_1v60 | Y | A1 | - | negative | 40 | 738.5 | 504.8 | 14.48 | 1.81 |
| ss_100C_1v60 | Y | A2 | - | negative | 2 | 140.4 | 95.4 | 12.60 | 0.77 |
| ss_100C_1v60 | Y | A2 | - | negative | 10 | 265.3 | 178.7 | 12.88 | 1.59 |
| ss_100C_1v60 | Y | A2 | - | negative | 40 | 722.3 | 487.1 | 12.75 | 1.33 |
| ss_100C_1v60 | Y | B1 | (!A1&A2&C1) | negative | 2 | 64.0 | 82.7 | 9.64 | 0.56 |
| ss_100C_1v60 | Y | B1 | (!A1&A2&C1) | negative | 10 | 121.3 | 165.9 | 10.07 | 2.03 |
| ss_100C_1v60 | Y | B1 | (!A1&A2&C1) | negative | 40 | 333.0 | 474.3 | 9.97 | 1.10 |
| ss_100C_1v60 | Y | C1 | (!A1&A2&B1) | negative | 2 | 55.9 | 71.4 | 7.45 | 0.25 |
| ss_100C_1v60 | Y | C1 | (!A1&A2&B1) | negative | 10 | 113.4 | 155.0 | 7.96 | 1.26 |
| ss_100C_1v60 | Y | C1 | (!A1&A2&B1) | negative | 40 | 325.1 | 463.5 | 7.93 | 0.93 |
| ff_n40C_1v95 | Y | A1 | - | negative | 2 | 101.2 | 42.5 | 19.90 | 0.61 |
| ff_n40C_1v95 | Y | A1 | - | negative | 10 | 181.7 | 75.2 | 19.98 | 0.91 |
| ff_n40C_1v95 | Y | A1 | - | negative | 40 | 478.9 | 194.2 | 20.03 | 1.11 |
| ff_n40C_1v95 | Y | A2 | - | negative | 2 | 90.6 | 37.2 | 17.59 | -0.29 |
| ff_n40C_1v95 | Y | A2 | - | negative | 10 | 171.3 | 69.6 | 17.71 | 0.58 |
| ff_n40C_1v95 | Y | A2 | - | negative | 40 | 468.7 | 188.3 | 17.79 | 0.87 |
| ff_n40C_1v95 | Y | B1 | (!A1&A2&C1) | negative | 2 | 45.7 | 32.9 | 13.38 | -0.75 |
| ff_n40C_1v95 | Y | B1 | (!A1&A2&C1) | negative | 10 | 86.5 | 65.6 | 13.61 | 0.04 |
| ff_n40C_1v95 | Y | B1 | (!A1&A2&C1) | negative | 40 | 237.6 | 184.3 | 13.81 | 0.39 |
| ff_n40C_1v95 | Y | C1 | (!A1&A2&B1) | negative | 2 | 39.9 | 30.3 | 10.21 | -1.14 |
| ff_n40C_1v95 | Y | C1 | (!A1&A2&B1) | negative | 10 | 81.1 | 63.0 | 10.62 | -0.24 |
| ff_n40C_1v95 | Y | C1 | (!A1&A2&B1) | negative | 40 | 232.5 | 181.7 | 11.00 | 0.17 |
| tt_100C_1v80 | Y | A1 | - | negative | 2 | 109.7 | 75.4 | 18.41 | 2.00 |
| tt_100C_1v80 | Y | A1 | - | negative | 10 | 196.2 | 132.0 | 18.47 | 2.12 |
| tt_100C_1v80 | Y | A1 | - | negative | 40 | 513.2 | 339.8 | 18.51 | 1.75 |
| tt_100C_1v80 | Y | A2 | - | negative | 2 | 97.6 | 64.3 | 16.10 | 1.56 |
| tt_100C_1v80 | Y | A2 | - | negative | 10 | 184.3 | 120.6 | 16.17 | 1.50 |
| tt_100C_1v80 | Y | A2 | - | negative | 40 | 501.4 | 328.2 | 16.23 | 1.21 |
| tt_100C_1v80 | Y | B1 | (!A1&A2&C1) | negative | 2 | 47.5 | 55.5 | 12.29 | 1.11 |
| tt_100C_1v80 | Y | B1 | (!A1&A2&C1) | negative | 10 | 89.1 | 111.9 | 12.44 | 1.10 |
| tt_100C_1v80 | Y | B1 | (!A1&A2&C1) | negative | 40 | 242.6 | 319.4 | 12.57 | 0.87 |
| tt_100C_1v80 | Y | C1 | (!A1&A2&B1) | negative | 2 | 41.8 | 49.1 | 9.38 | 0.50 |
| tt_100C_1v80 | Y | C1 | (!A1&A2&B1) | negative | 10 | 83.5 | 105.4 | 9.69 | 0.83 |
| tt_100C_1v80 | Y | C1 | (!A1&A2&B1) | negative | 40 | 237.2 | 313.1 | 9.91 | 0.70 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.3197 |
| ss_100C_1v60 | 1.4361 |
| ff_n40C_1v95 | 0.1496 |
| tt_100C_1v80 | 10.0130 |

## Devices (schematic netlist)

```
.subckt urow272__o211ai_1 A1 A2 B1 C1 VGND VNB VPB VPWR Y
XMN0_0 Y C1 m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_1 m1 B1 m2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_2 m2 A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_3 m2 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMP0_0 VPWR C1 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_1 VPWR B1 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_2 n1 A2 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_3 VPWR A1 n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
