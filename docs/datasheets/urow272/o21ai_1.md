# urow272__o21ai_1

![layout](img/o21ai_1.svg) ![symbol](img/o21ai_1.sym.svg)

Size 2.30 x 2.72 um (5 sites of urow272_site), area 6.2560 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A1 | input | signal | 3.34 |
| A2 | input | signal | 3.29 |
| B1 | input | signal | 3.40 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Y | output | signal |  |

## Function

- Y = (!A1&!A2) | (!B1)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | Y | A1 | - | negative | 2 | 105.5 | 47.4 | 14.54 | -0.07 |
| tt_025C_1v80 | Y | A1 | - | negative | 10 | 199.2 | 83.1 | 14.64 | 0.60 |
| tt_025C_1v80 | Y | A1 | - | negative | 40 | 545.7 | 213.3 | 14.71 | 1.05 |
| tt_025C_1v80 | Y | A2 | - | negative | 2 | 92.9 | 41.5 | 12.48 | -0.95 |
| tt_025C_1v80 | Y | A2 | - | negative | 10 | 186.9 | 76.8 | 12.63 | -0.06 |
| tt_025C_1v80 | Y | A2 | - | negative | 40 | 533.7 | 206.5 | 12.74 | 0.50 |
| tt_025C_1v80 | Y | B1 | (!A1&A2) | negative | 2 | 44.0 | 35.1 | 8.80 | -1.44 |
| tt_025C_1v80 | Y | B1 | (!A1&A2) | negative | 10 | 89.1 | 70.5 | 9.14 | -0.55 |
| tt_025C_1v80 | Y | B1 | (!A1&A2) | negative | 40 | 255.1 | 200.2 | 9.42 | 0.11 |
| tt_025C_1v80 | Y | B1 | (A1&!A2) | negative | 2 | 44.6 | 42.4 | 8.80 | -1.44 |
| tt_025C_1v80 | Y | B1 | (A1&!A2) | negative | 10 | 89.8 | 78.3 | 9.14 | -0.55 |
| tt_025C_1v80 | Y | B1 | (A1&!A2) | negative | 40 | 255.9 | 208.7 | 9.42 | 0.11 |
| tt_025C_1v80 | Y | B1 | (A1&A2) | negative | 2 | 43.7 | 31.0 | 8.80 | -1.44 |
| tt_025C_1v80 | Y | B1 | (A1&A2) | negative | 10 | 88.8 | 59.7 | 9.14 | -0.55 |
| tt_025C_1v80 | Y | B1 | (A1&A2) | negative | 40 | 254.7 | 163.7 | 9.42 | 0.11 |
| ss_100C_1v60 | Y | A1 | - | negative | 2 | 139.4 | 76.2 | 11.85 | 1.14 |
| ss_100C_1v60 | Y | A1 | - | negative | 10 | 262.4 | 134.8 | 11.01 | 0.55 |
| ss_100C_1v60 | Y | A1 | - | negative | 40 | 717.7 | 349.1 | 11.97 | 1.82 |
| ss_100C_1v60 | Y | A2 | - | negative | 2 | 122.4 | 65.7 | 10.17 | 0.17 |
| ss_100C_1v60 | Y | A2 | - | negative | 10 | 245.8 | 123.5 | 9.42 | 0.01 |
| ss_100C_1v60 | Y | A2 | - | negative | 40 | 701.3 | 337.0 | 10.34 | 1.28 |
| ss_100C_1v60 | Y | B1 | (!A1&A2) | negative | 2 | 54.6 | 53.9 | 7.21 | -0.22 |
| ss_100C_1v60 | Y | B1 | (!A1&A2) | negative | 10 | 112.1 | 111.8 | 6.53 | -0.42 |
| ss_100C_1v60 | Y | B1 | (!A1&A2) | negative | 40 | 323.9 | 325.5 | 7.59 | 0.98 |
| ff_n40C_1v95 | Y | A1 | - | negative | 2 | 88.4 | 32.5 | 16.37 | -0.23 |
| ff_n40C_1v95 | Y | A1 | - | negative | 10 | 168.5 | 57.6 | 16.53 | -0.03 |
| ff_n40C_1v95 | Y | A1 | - | negative | 40 | 465.6 | 147.1 | 16.69 | -0.06 |
| ff_n40C_1v95 | Y | A2 | - | negative | 2 | 77.7 | 28.5 | 14.10 | -1.23 |
| ff_n40C_1v95 | Y | A2 | - | negative | 10 | 158.0 | 53.6 | 14.28 | -0.46 |
| ff_n40C_1v95 | Y | A2 | - | negative | 40 | 455.3 | 142.8 | 14.48 | -0.45 |
| ff_n40C_1v95 | Y | B1 | (!A1&A2) | negative | 2 | 39.0 | 24.6 | 9.96 | -1.86 |
| ff_n40C_1v95 | Y | B1 | (!A1&A2) | negative | 10 | 80.1 | 50.1 | 10.32 | -1.09 |
| ff_n40C_1v95 | Y | B1 | (!A1&A2) | negative | 40 | 231.6 | 139.3 | 10.75 | -0.98 |
| tt_100C_1v80 | Y | A1 | - | negative | 2 | 97.0 | 53.3 | 15.32 | 1.18 |
| tt_100C_1v80 | Y | A1 | - | negative | 10 | 182.6 | 93.9 | 15.44 | 2.17 |
| tt_100C_1v80 | Y | A1 | - | negative | 40 | 498.9 | 242.4 | 15.47 | 2.00 |
| tt_100C_1v80 | Y | A2 | - | negative | 2 | 84.8 | 45.9 | 13.02 | -0.24 |
| tt_100C_1v80 | Y | A2 | - | negative | 10 | 170.6 | 86.2 | 13.16 | 2.17 |
| tt_100C_1v80 | Y | A2 | - | negative | 40 | 487.0 | 234.3 | 13.23 | 1.53 |
| tt_100C_1v80 | Y | B1 | (!A1&A2) | negative | 2 | 40.8 | 38.5 | 9.21 | -0.49 |
| tt_100C_1v80 | Y | B1 | (!A1&A2) | negative | 10 | 82.5 | 78.8 | 9.53 | 1.46 |
| tt_100C_1v80 | Y | B1 | (!A1&A2) | negative | 40 | 236.3 | 227.0 | 9.72 | 1.00 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.3435 |
| ss_100C_1v60 | 1.7181 |
| ff_n40C_1v95 | 0.1338 |
| tt_100C_1v80 | 12.0864 |

## Devices (schematic netlist)

```
.subckt urow272__o21ai_1 A1 A2 B1 VGND VNB VPB VPWR Y
XMN0_0 Y B1 m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_1 m1 A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_2 m1 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMP0_0 VPWR B1 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_1 n1 A2 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_2 VPWR A1 n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
