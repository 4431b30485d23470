# urow333__a211oi_1

![layout](img/a211oi_1.svg) ![symbol](img/a211oi_1.sym.svg)

Size 2.88 x 3.33 um (6 sites of urow333_site), area 9.5904 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A1 | input | signal | 4.15 |
| A2 | input | signal | 4.05 |
| B1 | input | signal | 4.11 |
| C1 | input | signal | 4.12 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Y | output | signal |  |

## Function

- Y = (!A1&!B1&!C1) | (!A2&!B1&!C1)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | Y | A1 | - | negative | 2 | 137.1 | 36.8 | 19.17 | 2.45 |
| tt_025C_1v80 | Y | A1 | - | negative | 10 | 252.5 | 62.1 | 19.89 | 2.52 |
| tt_025C_1v80 | Y | A1 | - | negative | 40 | 675.1 | 149.5 | 19.24 | 2.69 |
| tt_025C_1v80 | Y | A2 | - | negative | 2 | 163.3 | 38.6 | 23.50 | 2.48 |
| tt_025C_1v80 | Y | A2 | - | negative | 10 | 276.8 | 64.1 | 23.97 | 2.48 |
| tt_025C_1v80 | Y | A2 | - | negative | 40 | 697.3 | 151.7 | 23.03 | 2.60 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2&!C1) | negative | 2 | 100.6 | 26.6 | 17.60 | -0.61 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2&!C1) | negative | 10 | 194.7 | 42.5 | 18.17 | -0.45 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2&!C1) | negative | 40 | 542.1 | 96.6 | 17.49 | -0.33 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&!C1) | negative | 2 | 118.2 | 26.8 | 17.60 | -0.61 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&!C1) | negative | 10 | 232.6 | 42.6 | 18.17 | -0.45 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&!C1) | negative | 40 | 654.7 | 96.8 | 17.49 | -0.33 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&!C1) | negative | 2 | 147.0 | 27.3 | 17.60 | -0.61 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&!C1) | negative | 10 | 261.2 | 43.1 | 18.17 | -0.45 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&!C1) | negative | 40 | 683.0 | 97.6 | 17.49 | -0.33 |
| tt_025C_1v80 | Y | C1 | (!A1&!A2&!B1) | negative | 2 | 81.0 | 23.3 | 15.04 | -2.60 |
| tt_025C_1v80 | Y | C1 | (!A1&!A2&!B1) | negative | 10 | 175.8 | 39.5 | 15.65 | -2.06 |
| tt_025C_1v80 | Y | C1 | (!A1&!A2&!B1) | negative | 40 | 523.5 | 93.3 | 15.10 | -1.88 |
| tt_025C_1v80 | Y | C1 | (!A1&A2&!B1) | negative | 2 | 91.0 | 23.4 | 15.04 | -2.60 |
| tt_025C_1v80 | Y | C1 | (!A1&A2&!B1) | negative | 10 | 206.0 | 39.6 | 15.65 | -2.06 |
| tt_025C_1v80 | Y | C1 | (!A1&A2&!B1) | negative | 40 | 628.6 | 93.3 | 15.10 | -1.88 |
| tt_025C_1v80 | Y | C1 | (A1&!A2&!B1) | negative | 2 | 119.9 | 23.8 | 15.04 | -2.60 |
| tt_025C_1v80 | Y | C1 | (A1&!A2&!B1) | negative | 10 | 234.6 | 40.0 | 15.65 | -2.06 |
| tt_025C_1v80 | Y | C1 | (A1&!A2&!B1) | negative | 40 | 657.2 | 94.1 | 15.10 | -1.88 |
| ss_100C_1v60 | Y | A1 | - | negative | 2 | 188.0 | 55.9 | 16.08 | 2.75 |
| ss_100C_1v60 | Y | A1 | - | negative | 10 | 339.9 | 96.1 | 16.17 | 2.81 |
| ss_100C_1v60 | Y | A1 | - | negative | 40 | 897.7 | 234.1 | 15.72 | 2.79 |
| ss_100C_1v60 | Y | A2 | - | negative | 2 | 222.3 | 60.6 | 19.51 | 2.77 |
| ss_100C_1v60 | Y | A2 | - | negative | 10 | 372.4 | 100.9 | 19.42 | 2.77 |
| ss_100C_1v60 | Y | A2 | - | negative | 40 | 928.8 | 238.8 | 18.84 | 2.92 |
| ss_100C_1v60 | Y | B1 | (!A1&!A2&!C1) | negative | 2 | 136.7 | 37.4 | 14.75 | -0.02 |
| ss_100C_1v60 | Y | B1 | (!A1&!A2&!C1) | negative | 10 | 260.8 | 59.3 | 14.78 | 0.11 |
| ss_100C_1v60 | Y | B1 | (!A1&!A2&!C1) | negative | 40 | 719.3 | 138.1 | 14.37 | 0.16 |
| ss_100C_1v60 | Y | C1 | (!A1&!A2&!B1) | negative | 2 | 109.7 | 33.2 | 12.65 | -1.81 |
| ss_100C_1v60 | Y | C1 | (!A1&!A2&!B1) | negative | 10 | 234.5 | 54.7 | 12.75 | -1.39 |
| ss_100C_1v60 | Y | C1 | (!A1&!A2&!B1) | negative | 40 | 693.8 | 132.9 | 12.41 | -1.29 |
| ff_n40C_1v95 | Y | A1 | - | negative | 2 | 109.6 | 26.1 | 21.26 | 2.26 |
| ff_n40C_1v95 | Y | A1 | - | negative | 10 | 205.3 | 44.5 | 21.75 | 1.56 |
| ff_n40C_1v95 | Y | A1 | - | negative | 40 | 555.7 | 106.1 | 22.45 | 2.08 |
| ff_n40C_1v95 | Y | A2 | - | negative | 2 | 130.9 | 26.8 | 26.29 | 2.30 |
| ff_n40C_1v95 | Y | A2 | - | negative | 10 | 224.8 | 45.3 | 26.46 | 1.49 |
| ff_n40C_1v95 | Y | A2 | - | negative | 40 | 573.1 | 107.1 | 26.78 | 1.98 |
| ff_n40C_1v95 | Y | B1 | (!A1&!A2&!C1) | negative | 2 | 81.2 | 19.2 | 19.57 | -0.91 |
| ff_n40C_1v95 | Y | B1 | (!A1&!A2&!C1) | negative | 10 | 159.4 | 32.3 | 19.85 | -1.44 |
| ff_n40C_1v95 | Y | B1 | (!A1&!A2&!C1) | negative | 40 | 448.6 | 73.1 | 20.39 | -0.99 |
| ff_n40C_1v95 | Y | C1 | (!A1&!A2&!B1) | negative | 2 | 65.8 | 16.3 | 16.79 | -2.91 |
| ff_n40C_1v95 | Y | C1 | (!A1&!A2&!B1) | negative | 10 | 143.9 | 30.0 | 17.06 | -3.00 |
| ff_n40C_1v95 | Y | C1 | (!A1&!A2&!B1) | negative | 40 | 433.6 | 70.8 | 17.66 | -2.52 |
| tt_100C_1v80 | Y | A1 | - | negative | 2 | 129.7 | 41.7 | 20.52 | 3.43 |
| tt_100C_1v80 | Y | A1 | - | negative | 10 | 235.1 | 70.8 | 20.77 | 3.54 |
| tt_100C_1v80 | Y | A1 | - | negative | 40 | 620.1 | 170.9 | 21.14 | 4.30 |
| tt_100C_1v80 | Y | A2 | - | negative | 2 | 153.4 | 43.8 | 25.08 | 3.46 |
| tt_100C_1v80 | Y | A2 | - | negative | 10 | 256.8 | 73.2 | 25.04 | 3.49 |
| tt_100C_1v80 | Y | A2 | - | negative | 40 | 640.2 | 173.4 | 25.16 | 3.54 |
| tt_100C_1v80 | Y | B1 | (!A1&!A2&!C1) | negative | 2 | 93.5 | 28.7 | 18.57 | -0.21 |
| tt_100C_1v80 | Y | B1 | (!A1&!A2&!C1) | negative | 10 | 179.9 | 46.1 | 18.71 | -0.03 |
| tt_100C_1v80 | Y | B1 | (!A1&!A2&!C1) | negative | 40 | 497.4 | 106.3 | 19.00 | 0.23 |
| tt_100C_1v80 | Y | C1 | (!A1&!A2&!B1) | negative | 2 | 74.6 | 24.9 | 15.73 | -2.33 |
| tt_100C_1v80 | Y | C1 | (!A1&!A2&!B1) | negative | 10 | 161.1 | 42.5 | 15.89 | -1.80 |
| tt_100C_1v80 | Y | C1 | (!A1&!A2&!B1) | negative | 40 | 479.2 | 102.3 | 16.25 | -1.49 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.2475 |
| ss_100C_1v60 | 1.2214 |
| ff_n40C_1v95 | 0.1252 |
| tt_100C_1v80 | 8.8870 |

## Devices (schematic netlist)

```
.subckt urow333__a211oi_1 A1 A2 B1 C1 VGND VNB VPB VPWR Y
XMN0_0 Y A1 m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_1 m1 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_2 Y B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_3 Y C1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMP0_0 n1 C1 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_1 n2 B1 n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_2 VPWR A1 n2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_3 VPWR A2 n2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
