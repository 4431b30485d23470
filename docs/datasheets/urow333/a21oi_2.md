# urow333__a21oi_2

![layout](img/a21oi_2.svg) ![symbol](img/a21oi_2.sym.svg)

Size 3.84 x 3.33 um (8 sites of urow333_site), area 12.7872 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A1 | input | signal | 8.44 |
| A2 | input | signal | 7.98 |
| B1 | input | signal | 7.25 |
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
| tt_025C_1v80 | Y | A1 | - | negative | 2 | 67.8 | 39.9 | 27.94 | -2.67 |
| tt_025C_1v80 | Y | A1 | - | negative | 10 | 106.1 | 58.3 | 28.42 | -2.28 |
| tt_025C_1v80 | Y | A1 | - | negative | 40 | 245.1 | 122.6 | 29.32 | -2.03 |
| tt_025C_1v80 | Y | A2 | - | negative | 2 | 78.9 | 41.4 | 34.03 | -2.20 |
| tt_025C_1v80 | Y | A2 | - | negative | 10 | 116.3 | 59.8 | 34.08 | -2.41 |
| tt_025C_1v80 | Y | A2 | - | negative | 40 | 254.1 | 124.2 | 34.43 | -2.20 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2) | negative | 2 | 39.6 | 22.0 | 22.81 | -8.15 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2) | negative | 10 | 67.0 | 34.6 | 23.08 | -7.04 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2) | negative | 40 | 168.6 | 74.8 | 23.81 | -6.20 |
| tt_025C_1v80 | Y | B1 | (!A1&A2) | negative | 2 | 46.0 | 22.3 | 22.81 | -8.15 |
| tt_025C_1v80 | Y | B1 | (!A1&A2) | negative | 10 | 83.5 | 34.8 | 23.08 | -7.04 |
| tt_025C_1v80 | Y | B1 | (!A1&A2) | negative | 40 | 222.3 | 75.0 | 23.81 | -6.20 |
| tt_025C_1v80 | Y | B1 | (A1&!A2) | negative | 2 | 58.8 | 22.8 | 22.81 | -8.15 |
| tt_025C_1v80 | Y | B1 | (A1&!A2) | negative | 10 | 96.5 | 35.3 | 23.08 | -7.04 |
| tt_025C_1v80 | Y | B1 | (A1&!A2) | negative | 40 | 235.2 | 75.6 | 23.81 | -6.20 |
| ss_100C_1v60 | Y | A1 | - | negative | 2 | 89.4 | 62.8 | 23.04 | -1.00 |
| ss_100C_1v60 | Y | A1 | - | negative | 10 | 139.3 | 92.8 | 23.49 | -0.74 |
| ss_100C_1v60 | Y | A1 | - | negative | 40 | 320.6 | 198.0 | 23.91 | -0.50 |
| ss_100C_1v60 | Y | A2 | - | negative | 2 | 103.3 | 67.2 | 27.81 | -0.83 |
| ss_100C_1v60 | Y | A2 | - | negative | 10 | 152.3 | 97.1 | 27.94 | -0.72 |
| ss_100C_1v60 | Y | A2 | - | negative | 40 | 332.8 | 202.2 | 28.08 | -0.65 |
| ss_100C_1v60 | Y | B1 | (!A1&!A2) | negative | 2 | 49.8 | 32.2 | 18.72 | -6.10 |
| ss_100C_1v60 | Y | B1 | (!A1&!A2) | negative | 10 | 85.8 | 49.1 | 19.07 | -5.22 |
| ss_100C_1v60 | Y | B1 | (!A1&!A2) | negative | 40 | 218.4 | 109.0 | 19.49 | -4.52 |
| ff_n40C_1v95 | Y | A1 | - | negative | 2 | 56.4 | 27.9 | 31.48 | -4.80 |
| ff_n40C_1v95 | Y | A1 | - | negative | 10 | 88.9 | 41.2 | 32.18 | -3.68 |
| ff_n40C_1v95 | Y | A1 | - | negative | 40 | 207.1 | 85.7 | 33.21 | -3.81 |
| ff_n40C_1v95 | Y | A2 | - | negative | 2 | 66.0 | 28.0 | 38.59 | -4.54 |
| ff_n40C_1v95 | Y | A2 | - | negative | 10 | 97.6 | 41.3 | 38.82 | -3.69 |
| ff_n40C_1v95 | Y | A2 | - | negative | 40 | 214.4 | 86.0 | 39.07 | -4.03 |
| ff_n40C_1v95 | Y | B1 | (!A1&!A2) | negative | 2 | 34.1 | 15.0 | 26.13 | -10.15 |
| ff_n40C_1v95 | Y | B1 | (!A1&!A2) | negative | 10 | 57.3 | 25.7 | 26.36 | -8.33 |
| ff_n40C_1v95 | Y | B1 | (!A1&!A2) | negative | 40 | 143.9 | 56.2 | 26.94 | -7.72 |
| tt_100C_1v80 | Y | A1 | - | negative | 2 | 63.5 | 45.3 | 29.41 | -4.54 |
| tt_100C_1v80 | Y | A1 | - | negative | 10 | 98.9 | 66.2 | 30.14 | -1.19 |
| tt_100C_1v80 | Y | A1 | - | negative | 40 | 226.6 | 139.5 | 30.78 | -0.81 |
| tt_100C_1v80 | Y | A2 | - | negative | 2 | 73.7 | 47.2 | 35.87 | -2.01 |
| tt_100C_1v80 | Y | A2 | - | negative | 10 | 108.1 | 68.1 | 36.14 | -0.79 |
| tt_100C_1v80 | Y | A2 | - | negative | 40 | 234.7 | 141.4 | 36.23 | -0.68 |
| tt_100C_1v80 | Y | B1 | (!A1&!A2) | negative | 2 | 36.5 | 23.5 | 23.77 | -8.36 |
| tt_100C_1v80 | Y | B1 | (!A1&!A2) | negative | 10 | 61.9 | 37.1 | 24.15 | -7.26 |
| tt_100C_1v80 | Y | B1 | (!A1&!A2) | negative | 40 | 155.5 | 81.6 | 24.61 | -6.15 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.6365 |
| ss_100C_1v60 | 3.1677 |
| ff_n40C_1v95 | 0.2569 |
| tt_100C_1v80 | 24.4489 |

## Devices (schematic netlist)

```
.subckt urow333__a21oi_2 A1 A2 B1 VGND VNB VPB VPWR Y
XMN0_0 Y A1 m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMN0_1 m1 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMN0_2 Y B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMN0_3 Y A1 m2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMN0_4 m2 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMN0_5 Y B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP0_0 n1 B1 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_1 VPWR A1 n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_2 VPWR A2 n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_3 n2 B1 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_4 VPWR A1 n2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_5 VPWR A2 n2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
