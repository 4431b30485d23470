# urow272__o21ai_2

![layout](img/o21ai_2.svg) ![symbol](img/o21ai_2.sym.svg)

Size 4.14 x 2.72 um (9 sites of urow272_site), area 11.2608 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A1 | input | signal | 6.80 |
| A2 | input | signal | 6.96 |
| B1 | input | signal | 6.07 |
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
| tt_025C_1v80 | Y | A1 | - | negative | 2 | 89.8 | 53.1 | 27.12 | -0.54 |
| tt_025C_1v80 | Y | A1 | - | negative | 10 | 137.2 | 77.4 | 27.24 | 0.56 |
| tt_025C_1v80 | Y | A1 | - | negative | 40 | 311.4 | 165.0 | 27.36 | 1.48 |
| tt_025C_1v80 | Y | A2 | - | negative | 2 | 77.7 | 45.1 | 22.96 | -2.05 |
| tt_025C_1v80 | Y | A2 | - | negative | 10 | 125.3 | 69.0 | 23.15 | -0.80 |
| tt_025C_1v80 | Y | A2 | - | negative | 40 | 299.7 | 156.1 | 23.36 | 1.11 |
| tt_025C_1v80 | Y | B1 | (!A1&A2) | negative | 2 | 36.9 | 35.8 | 15.78 | -3.01 |
| tt_025C_1v80 | Y | B1 | (!A1&A2) | negative | 10 | 59.6 | 59.7 | 16.14 | -1.92 |
| tt_025C_1v80 | Y | B1 | (!A1&A2) | negative | 40 | 142.9 | 146.8 | 16.57 | 0.11 |
| tt_025C_1v80 | Y | B1 | (A1&!A2) | negative | 2 | 37.5 | 45.6 | 15.78 | -3.01 |
| tt_025C_1v80 | Y | B1 | (A1&!A2) | negative | 10 | 60.3 | 70.0 | 16.14 | -1.92 |
| tt_025C_1v80 | Y | B1 | (A1&!A2) | negative | 40 | 143.6 | 157.9 | 16.57 | 0.11 |
| tt_025C_1v80 | Y | B1 | (A1&A2) | negative | 2 | 36.7 | 31.6 | 15.78 | -3.01 |
| tt_025C_1v80 | Y | B1 | (A1&A2) | negative | 10 | 59.4 | 51.0 | 16.14 | -1.92 |
| tt_025C_1v80 | Y | B1 | (A1&A2) | negative | 40 | 142.6 | 120.6 | 16.57 | 0.11 |
| ss_100C_1v60 | Y | A1 | - | negative | 2 | 117.9 | 89.3 | 21.64 | 1.40 |
| ss_100C_1v60 | Y | A1 | - | negative | 10 | 180.2 | 130.4 | 22.10 | 2.60 |
| ss_100C_1v60 | Y | A1 | - | negative | 40 | 409.1 | 280.0 | 20.46 | 2.75 |
| ss_100C_1v60 | Y | A2 | - | negative | 2 | 101.8 | 74.0 | 18.26 | -0.39 |
| ss_100C_1v60 | Y | A2 | - | negative | 10 | 164.3 | 114.6 | 18.76 | 1.45 |
| ss_100C_1v60 | Y | A2 | - | negative | 40 | 393.4 | 263.4 | 17.27 | 2.10 |
| ss_100C_1v60 | Y | B1 | (!A1&A2) | negative | 2 | 45.3 | 56.8 | 12.54 | -0.96 |
| ss_100C_1v60 | Y | B1 | (!A1&A2) | negative | 10 | 74.2 | 97.3 | 13.12 | 0.76 |
| ss_100C_1v60 | Y | B1 | (!A1&A2) | negative | 40 | 180.4 | 246.3 | 11.67 | 1.41 |
| ff_n40C_1v95 | Y | A1 | - | negative | 2 | 75.3 | 35.6 | 30.60 | 0.50 |
| ff_n40C_1v95 | Y | A1 | - | negative | 10 | 115.8 | 52.3 | 30.92 | 0.26 |
| ff_n40C_1v95 | Y | A1 | - | negative | 40 | 265.2 | 111.4 | 31.28 | 0.92 |
| ff_n40C_1v95 | Y | A2 | - | negative | 2 | 65.1 | 30.4 | 25.97 | -1.33 |
| ff_n40C_1v95 | Y | A2 | - | negative | 10 | 105.6 | 47.2 | 26.30 | -0.52 |
| ff_n40C_1v95 | Y | A2 | - | negative | 40 | 255.0 | 106.0 | 26.74 | 0.90 |
| ff_n40C_1v95 | Y | B1 | (!A1&A2) | negative | 2 | 32.6 | 24.8 | 18.04 | -2.43 |
| ff_n40C_1v95 | Y | B1 | (!A1&A2) | negative | 10 | 53.5 | 42.0 | 18.47 | -1.74 |
| ff_n40C_1v95 | Y | B1 | (!A1&A2) | negative | 40 | 129.4 | 100.7 | 19.15 | -0.35 |
| tt_100C_1v80 | Y | A1 | - | negative | 2 | 82.5 | 60.2 | 28.68 | 2.67 |
| tt_100C_1v80 | Y | A1 | - | negative | 10 | 125.9 | 87.6 | 29.17 | 6.38 |
| tt_100C_1v80 | Y | A1 | - | negative | 40 | 285.0 | 187.1 | 29.11 | 3.08 |
| tt_100C_1v80 | Y | A2 | - | negative | 2 | 70.8 | 50.0 | 24.01 | 0.14 |
| tt_100C_1v80 | Y | A2 | - | negative | 10 | 114.3 | 77.2 | 24.49 | 4.51 |
| tt_100C_1v80 | Y | A2 | - | negative | 40 | 273.4 | 176.5 | 24.49 | 2.39 |
| tt_100C_1v80 | Y | B1 | (!A1&A2) | negative | 2 | 33.9 | 39.3 | 16.66 | 0.22 |
| tt_100C_1v80 | Y | B1 | (!A1&A2) | negative | 10 | 55.2 | 66.4 | 17.23 | 2.12 |
| tt_100C_1v80 | Y | B1 | (!A1&A2) | negative | 40 | 132.3 | 165.6 | 17.41 | 1.43 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.6807 |
| ss_100C_1v60 | 3.4200 |
| ff_n40C_1v95 | 0.2613 |
| tt_100C_1v80 | 24.1182 |

## Devices (schematic netlist)

```
.subckt urow272__o21ai_2 A1 A2 B1 VGND VNB VPB VPWR Y
XMN0_0 Y B1 m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 m=1
XMN0_1 m1 A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 m=1
XMN0_2 m1 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 m=1
XMN0_3 Y B1 m2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 m=1
XMN0_4 m2 A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 m=1
XMN0_5 m2 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1 m=1
XMP0_0 VPWR B1 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_1 n1 A2 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_2 VPWR A1 n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_3 VPWR B1 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_4 n2 A2 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_5 VPWR A1 n2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
