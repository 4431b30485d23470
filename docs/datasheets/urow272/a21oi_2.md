# urow272__a21oi_2

![layout](img/a21oi_2.svg) ![symbol](img/a21oi_2.sym.svg)

Size 4.14 x 2.72 um (9 sites of urow272_site), area 11.2608 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A1 | input | signal | 6.97 |
| A2 | input | signal | 6.46 |
| B1 | input | signal | 5.74 |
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
| tt_025C_1v80 | Y | A1 | - | negative | 2 | 76.3 | 53.0 | 23.95 | -1.70 |
| tt_025C_1v80 | Y | A1 | - | negative | 10 | 124.2 | 81.4 | 24.46 | -0.54 |
| tt_025C_1v80 | Y | A1 | - | negative | 40 | 298.7 | 181.5 | 24.96 | -0.26 |
| tt_025C_1v80 | Y | A2 | - | negative | 2 | 83.8 | 53.5 | 27.54 | -1.05 |
| tt_025C_1v80 | Y | A2 | - | negative | 10 | 130.6 | 81.9 | 27.69 | -0.74 |
| tt_025C_1v80 | Y | A2 | - | negative | 40 | 304.2 | 181.9 | 27.84 | -0.64 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2) | negative | 2 | 43.7 | 28.0 | 19.14 | -6.54 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2) | negative | 10 | 78.2 | 45.7 | 19.47 | -5.13 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2) | negative | 40 | 206.1 | 107.0 | 19.90 | -4.40 |
| tt_025C_1v80 | Y | B1 | (!A1&A2) | negative | 2 | 51.4 | 28.3 | 19.14 | -6.54 |
| tt_025C_1v80 | Y | B1 | (!A1&A2) | negative | 10 | 98.6 | 45.9 | 19.47 | -5.13 |
| tt_025C_1v80 | Y | B1 | (!A1&A2) | negative | 40 | 273.0 | 107.2 | 19.90 | -4.40 |
| tt_025C_1v80 | Y | B1 | (A1&!A2) | negative | 2 | 61.5 | 28.8 | 19.14 | -6.54 |
| tt_025C_1v80 | Y | B1 | (A1&!A2) | negative | 10 | 108.8 | 46.4 | 19.47 | -5.13 |
| tt_025C_1v80 | Y | B1 | (A1&!A2) | negative | 40 | 283.2 | 108.0 | 19.90 | -4.40 |
| ss_100C_1v60 | Y | A1 | - | negative | 2 | 101.3 | 90.7 | 19.83 | 0.38 |
| ss_100C_1v60 | Y | A1 | - | negative | 10 | 163.6 | 139.6 | 19.34 | 0.65 |
| ss_100C_1v60 | Y | A1 | - | negative | 40 | 392.0 | 313.4 | 20.28 | 2.19 |
| ss_100C_1v60 | Y | A2 | - | negative | 2 | 110.1 | 93.9 | 22.52 | 0.39 |
| ss_100C_1v60 | Y | A2 | - | negative | 10 | 171.6 | 142.6 | 21.83 | 0.49 |
| ss_100C_1v60 | Y | A2 | - | negative | 40 | 399.3 | 316.2 | 22.59 | 1.64 |
| ss_100C_1v60 | Y | B1 | (!A1&!A2) | negative | 2 | 55.6 | 41.8 | 15.77 | -4.38 |
| ss_100C_1v60 | Y | B1 | (!A1&!A2) | negative | 10 | 100.7 | 68.5 | 15.24 | -3.65 |
| ss_100C_1v60 | Y | B1 | (!A1&!A2) | negative | 40 | 268.2 | 166.3 | 16.17 | -2.02 |
| ff_n40C_1v95 | Y | A1 | - | negative | 2 | 63.8 | 36.2 | 26.94 | -2.87 |
| ff_n40C_1v95 | Y | A1 | - | negative | 10 | 105.0 | 55.4 | 27.53 | -1.68 |
| ff_n40C_1v95 | Y | A1 | - | negative | 40 | 255.1 | 122.4 | 28.21 | -1.54 |
| ff_n40C_1v95 | Y | A2 | - | negative | 2 | 70.5 | 35.0 | 31.27 | -2.84 |
| ff_n40C_1v95 | Y | A2 | - | negative | 10 | 110.7 | 54.4 | 31.42 | -1.94 |
| ff_n40C_1v95 | Y | A2 | - | negative | 40 | 259.5 | 121.4 | 31.54 | -2.00 |
| ff_n40C_1v95 | Y | B1 | (!A1&!A2) | negative | 2 | 37.8 | 19.8 | 21.82 | -8.01 |
| ff_n40C_1v95 | Y | B1 | (!A1&!A2) | negative | 10 | 67.3 | 33.7 | 22.05 | -6.29 |
| ff_n40C_1v95 | Y | B1 | (!A1&!A2) | negative | 40 | 177.8 | 77.8 | 22.46 | -5.57 |
| tt_100C_1v80 | Y | A1 | - | negative | 2 | 71.2 | 60.8 | 25.13 | 0.96 |
| tt_100C_1v80 | Y | A1 | - | negative | 10 | 115.0 | 92.9 | 25.69 | 0.64 |
| tt_100C_1v80 | Y | A1 | - | negative | 40 | 274.3 | 206.3 | 26.10 | 0.95 |
| tt_100C_1v80 | Y | A2 | - | negative | 2 | 77.9 | 61.6 | 28.89 | 0.17 |
| tt_100C_1v80 | Y | A2 | - | negative | 10 | 120.7 | 93.6 | 29.13 | 0.91 |
| tt_100C_1v80 | Y | A2 | - | negative | 40 | 279.1 | 206.9 | 29.21 | 0.56 |
| tt_100C_1v80 | Y | B1 | (!A1&!A2) | negative | 2 | 40.2 | 30.1 | 19.80 | -5.22 |
| tt_100C_1v80 | Y | B1 | (!A1&!A2) | negative | 10 | 71.7 | 49.3 | 20.16 | -4.13 |
| tt_100C_1v80 | Y | B1 | (!A1&!A2) | negative | 40 | 188.7 | 117.3 | 20.47 | -4.09 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.5999 |
| ss_100C_1v60 | 3.1446 |
| ff_n40C_1v95 | 0.2385 |
| tt_100C_1v80 | 21.6831 |

## Devices (schematic netlist)

```
.subckt urow272__a21oi_2 A1 A2 B1 VGND VNB VPB VPWR Y
XMN0_0 Y A1 m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMN0_1 m1 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMN0_2 Y B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMN0_3 Y A1 m2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMN0_4 m2 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMN0_5 Y B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP0_0 n1 B1 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_1 VPWR A1 n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_2 VPWR A2 n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_3 n2 B1 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_4 VPWR A1 n2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_5 VPWR A2 n2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
