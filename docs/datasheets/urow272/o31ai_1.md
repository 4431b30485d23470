# urow272__o31ai_1

![layout](img/o31ai_1.svg) ![symbol](img/o31ai_1.sym.svg)

Size 2.76 x 2.72 um (6 sites of urow272_site), area 7.5072 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A1 | input | signal | 3.12 |
| A2 | input | signal | 3.09 |
| A3 | input | signal | 3.08 |
| B1 | input | signal | 3.19 |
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
| tt_025C_1v80 | Y | A1 | - | negative | 2 | 172.0 | 50.9 | 17.10 | 3.07 |
| tt_025C_1v80 | Y | A1 | - | negative | 10 | 315.5 | 88.8 | 17.33 | 3.08 |
| tt_025C_1v80 | Y | A1 | - | negative | 40 | 846.9 | 221.0 | 17.92 | 3.08 |
| tt_025C_1v80 | Y | A2 | - | negative | 2 | 161.4 | 49.5 | 15.20 | 1.93 |
| tt_025C_1v80 | Y | A2 | - | negative | 10 | 304.9 | 85.2 | 15.42 | 2.01 |
| tt_025C_1v80 | Y | A2 | - | negative | 40 | 836.3 | 215.3 | 15.93 | 1.95 |
| tt_025C_1v80 | Y | A3 | - | negative | 2 | 133.7 | 43.0 | 13.15 | 0.07 |
| tt_025C_1v80 | Y | A3 | - | negative | 10 | 277.8 | 78.2 | 13.42 | 0.58 |
| tt_025C_1v80 | Y | A3 | - | negative | 40 | 809.6 | 207.9 | 13.97 | 0.61 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2&A3) | negative | 2 | 44.3 | 35.3 | 9.32 | -0.08 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2&A3) | negative | 10 | 89.5 | 70.6 | 9.79 | 0.45 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2&A3) | negative | 40 | 255.3 | 200.3 | 10.54 | 0.60 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&!A3) | negative | 2 | 44.9 | 42.6 | 9.32 | -0.08 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&!A3) | negative | 10 | 90.1 | 78.5 | 9.79 | 0.45 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&!A3) | negative | 40 | 256.1 | 208.8 | 10.54 | 0.60 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&A3) | negative | 2 | 44.1 | 31.2 | 9.32 | -0.08 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&A3) | negative | 10 | 89.1 | 59.9 | 9.79 | 0.45 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&A3) | negative | 40 | 255.0 | 163.7 | 10.54 | 0.60 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&!A3) | negative | 2 | 44.9 | 45.1 | 9.32 | -0.08 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&!A3) | negative | 10 | 90.1 | 83.1 | 9.79 | 0.45 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&!A3) | negative | 40 | 256.0 | 215.5 | 10.54 | 0.60 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&A3) | negative | 2 | 44.1 | 31.2 | 9.32 | -0.08 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&A3) | negative | 10 | 89.1 | 59.9 | 9.79 | 0.45 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&A3) | negative | 40 | 255.0 | 163.7 | 10.54 | 0.60 |
| tt_025C_1v80 | Y | B1 | (A1&A2&!A3) | negative | 2 | 44.7 | 37.0 | 9.32 | -0.08 |
| tt_025C_1v80 | Y | B1 | (A1&A2&!A3) | negative | 10 | 89.8 | 66.0 | 9.79 | 0.45 |
| tt_025C_1v80 | Y | B1 | (A1&A2&!A3) | negative | 40 | 255.8 | 170.4 | 10.54 | 0.60 |
| tt_025C_1v80 | Y | B1 | (A1&A2&A3) | negative | 2 | 44.0 | 29.8 | 9.32 | -0.08 |
| tt_025C_1v80 | Y | B1 | (A1&A2&A3) | negative | 10 | 89.0 | 56.6 | 9.79 | 0.45 |
| tt_025C_1v80 | Y | B1 | (A1&A2&A3) | negative | 40 | 254.8 | 152.7 | 10.54 | 0.60 |
| ss_100C_1v60 | Y | A1 | - | negative | 2 | 232.8 | 83.3 | 14.06 | 3.13 |
| ss_100C_1v60 | Y | A1 | - | negative | 10 | 423.4 | 145.2 | 14.06 | 3.12 |
| ss_100C_1v60 | Y | A1 | - | negative | 40 | 1128.6 | 362.4 | 14.08 | 3.39 |
| ss_100C_1v60 | Y | A2 | - | negative | 2 | 218.2 | 79.4 | 12.49 | 2.09 |
| ss_100C_1v60 | Y | A2 | - | negative | 10 | 408.8 | 138.0 | 12.49 | 2.13 |
| ss_100C_1v60 | Y | A2 | - | negative | 40 | 1114.0 | 352.2 | 12.52 | 2.35 |
| ss_100C_1v60 | Y | A3 | - | negative | 2 | 180.1 | 67.9 | 10.83 | 0.45 |
| ss_100C_1v60 | Y | A3 | - | negative | 10 | 371.2 | 125.6 | 10.84 | 0.84 |
| ss_100C_1v60 | Y | A3 | - | negative | 40 | 1076.8 | 339.1 | 10.90 | 1.20 |
| ss_100C_1v60 | Y | B1 | (!A1&!A2&A3) | negative | 2 | 55.0 | 54.1 | 7.76 | 0.41 |
| ss_100C_1v60 | Y | B1 | (!A1&!A2&A3) | negative | 10 | 112.5 | 112.0 | 7.93 | 0.83 |
| ss_100C_1v60 | Y | B1 | (!A1&!A2&A3) | negative | 40 | 324.3 | 325.6 | 8.08 | 1.23 |
| ff_n40C_1v95 | Y | A1 | - | negative | 2 | 139.6 | 34.7 | 19.05 | 2.32 |
| ff_n40C_1v95 | Y | A1 | - | negative | 10 | 259.4 | 61.0 | 19.18 | 2.45 |
| ff_n40C_1v95 | Y | A1 | - | negative | 40 | 703.0 | 152.1 | 20.08 | 3.13 |
| ff_n40C_1v95 | Y | A2 | - | negative | 2 | 131.0 | 34.1 | 16.93 | 1.23 |
| ff_n40C_1v95 | Y | A2 | - | negative | 10 | 250.7 | 59.1 | 17.09 | 1.44 |
| ff_n40C_1v95 | Y | A2 | - | negative | 40 | 694.4 | 148.6 | 17.91 | 2.03 |
| ff_n40C_1v95 | Y | A3 | - | negative | 2 | 108.7 | 29.7 | 14.64 | -0.79 |
| ff_n40C_1v95 | Y | A3 | - | negative | 10 | 228.7 | 54.6 | 14.84 | -0.06 |
| ff_n40C_1v95 | Y | A3 | - | negative | 40 | 672.8 | 143.8 | 15.72 | 0.63 |
| ff_n40C_1v95 | Y | B1 | (!A1&!A2&A3) | negative | 2 | 39.4 | 24.8 | 10.32 | -1.05 |
| ff_n40C_1v95 | Y | B1 | (!A1&!A2&A3) | negative | 10 | 80.4 | 50.3 | 10.72 | -0.32 |
| ff_n40C_1v95 | Y | B1 | (!A1&!A2&A3) | negative | 40 | 231.9 | 139.4 | 11.84 | 0.52 |
| tt_100C_1v80 | Y | A1 | - | negative | 2 | 159.5 | 58.1 | 18.34 | 3.94 |
| tt_100C_1v80 | Y | A1 | - | negative | 10 | 289.8 | 101.3 | 17.69 | 3.88 |
| tt_100C_1v80 | Y | A1 | - | negative | 40 | 771.4 | 251.9 | 18.18 | 4.24 |
| tt_100C_1v80 | Y | A2 | - | negative | 2 | 148.4 | 55.7 | 16.12 | 2.58 |
| tt_100C_1v80 | Y | A2 | - | negative | 10 | 278.7 | 96.4 | 15.58 | 2.57 |
| tt_100C_1v80 | Y | A2 | - | negative | 40 | 760.3 | 244.8 | 16.02 | 2.82 |
| tt_100C_1v80 | Y | A3 | - | negative | 2 | 121.2 | 47.5 | 13.83 | 0.51 |
| tt_100C_1v80 | Y | A3 | - | negative | 10 | 251.7 | 87.7 | 13.30 | 0.96 |
| tt_100C_1v80 | Y | A3 | - | negative | 40 | 733.6 | 235.8 | 13.78 | 1.32 |
| tt_100C_1v80 | Y | B1 | (!A1&!A2&A3) | negative | 2 | 41.1 | 38.7 | 9.86 | 0.41 |
| tt_100C_1v80 | Y | B1 | (!A1&!A2&A3) | negative | 10 | 82.8 | 78.9 | 9.49 | 0.88 |
| tt_100C_1v80 | Y | B1 | (!A1&!A2&A3) | negative | 40 | 236.6 | 227.0 | 10.16 | 1.34 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.3587 |
| ss_100C_1v60 | 1.7445 |
| ff_n40C_1v95 | 0.1516 |
| tt_100C_1v80 | 12.1419 |

## Devices (schematic netlist)

```
.subckt urow272__o31ai_1 A1 A2 A3 B1 VGND VNB VPB VPWR Y
XMN0_0 Y B1 m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_1 m1 A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_2 m1 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_3 m1 A3 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMP0_0 VPWR B1 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_1 n1 A3 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_2 n2 A2 n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_3 VPWR A1 n2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
