# urow333__o21ai_2

![layout](img/o21ai_2.svg) ![symbol](img/o21ai_2.sym.svg)

Size 3.84 x 3.33 um (8 sites of urow333_site), area 12.7872 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A1 | input | signal | 8.11 |
| A2 | input | signal | 8.30 |
| B1 | input | signal | 7.43 |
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
| tt_025C_1v80 | Y | A1 | - | negative | 2 | 84.2 | 41.6 | 33.81 | -0.13 |
| tt_025C_1v80 | Y | A1 | - | negative | 10 | 122.0 | 57.5 | 33.97 | 0.36 |
| tt_025C_1v80 | Y | A1 | - | negative | 40 | 260.2 | 114.2 | 32.30 | 1.20 |
| tt_025C_1v80 | Y | A2 | - | negative | 2 | 71.9 | 35.4 | 28.65 | -3.30 |
| tt_025C_1v80 | Y | A2 | - | negative | 10 | 109.8 | 51.2 | 28.90 | -1.57 |
| tt_025C_1v80 | Y | A2 | - | negative | 40 | 248.5 | 107.3 | 27.50 | 0.12 |
| tt_025C_1v80 | Y | B1 | (!A1&A2) | negative | 2 | 33.5 | 27.6 | 18.94 | -3.87 |
| tt_025C_1v80 | Y | B1 | (!A1&A2) | negative | 10 | 52.0 | 43.8 | 19.45 | -2.31 |
| tt_025C_1v80 | Y | B1 | (!A1&A2) | negative | 40 | 118.7 | 99.8 | 18.32 | -0.63 |
| tt_025C_1v80 | Y | B1 | (A1&!A2) | negative | 2 | 34.2 | 35.7 | 18.94 | -3.87 |
| tt_025C_1v80 | Y | B1 | (A1&!A2) | negative | 10 | 52.6 | 51.7 | 19.45 | -2.31 |
| tt_025C_1v80 | Y | B1 | (A1&!A2) | negative | 40 | 119.3 | 108.6 | 18.32 | -0.63 |
| tt_025C_1v80 | Y | B1 | (A1&A2) | negative | 2 | 33.3 | 24.5 | 18.94 | -3.87 |
| tt_025C_1v80 | Y | B1 | (A1&A2) | negative | 10 | 51.7 | 38.1 | 19.45 | -2.31 |
| tt_025C_1v80 | Y | B1 | (A1&A2) | negative | 40 | 118.3 | 83.3 | 18.32 | -0.63 |
| ss_100C_1v60 | Y | A1 | - | negative | 2 | 110.2 | 65.6 | 28.04 | 1.30 |
| ss_100C_1v60 | Y | A1 | - | negative | 10 | 159.8 | 91.1 | 27.90 | 1.70 |
| ss_100C_1v60 | Y | A1 | - | negative | 40 | 341.1 | 182.6 | 27.91 | 1.77 |
| ss_100C_1v60 | Y | A2 | - | negative | 2 | 93.7 | 54.8 | 23.83 | -1.45 |
| ss_100C_1v60 | Y | A2 | - | negative | 10 | 143.6 | 79.7 | 23.78 | -0.47 |
| ss_100C_1v60 | Y | A2 | - | negative | 40 | 325.3 | 170.3 | 23.86 | 0.32 |
| ss_100C_1v60 | Y | B1 | (!A1&A2) | negative | 2 | 41.0 | 41.7 | 15.95 | -1.92 |
| ss_100C_1v60 | Y | B1 | (!A1&A2) | negative | 10 | 64.3 | 66.6 | 16.13 | -0.61 |
| ss_100C_1v60 | Y | B1 | (!A1&A2) | negative | 40 | 149.2 | 157.3 | 16.51 | 0.09 |
| ff_n40C_1v95 | Y | A1 | - | negative | 2 | 70.2 | 28.7 | 38.39 | -1.97 |
| ff_n40C_1v95 | Y | A1 | - | negative | 10 | 102.1 | 40.2 | 38.68 | -1.18 |
| ff_n40C_1v95 | Y | A1 | - | negative | 40 | 219.2 | 79.8 | 39.16 | -0.01 |
| ff_n40C_1v95 | Y | A2 | - | negative | 2 | 60.0 | 24.2 | 32.70 | -4.88 |
| ff_n40C_1v95 | Y | A2 | - | negative | 10 | 91.8 | 36.1 | 33.00 | -2.73 |
| ff_n40C_1v95 | Y | A2 | - | negative | 40 | 209.1 | 75.4 | 33.58 | -0.64 |
| ff_n40C_1v95 | Y | B1 | (!A1&A2) | negative | 2 | 29.4 | 18.9 | 21.96 | -5.76 |
| ff_n40C_1v95 | Y | B1 | (!A1&A2) | negative | 10 | 46.2 | 31.4 | 22.36 | -3.79 |
| ff_n40C_1v95 | Y | B1 | (!A1&A2) | negative | 40 | 105.7 | 71.0 | 23.34 | -1.67 |
| tt_100C_1v80 | Y | A1 | - | negative | 2 | 77.8 | 46.8 | 35.85 | 1.51 |
| tt_100C_1v80 | Y | A1 | - | negative | 10 | 112.6 | 64.8 | 36.03 | 1.53 |
| tt_100C_1v80 | Y | A1 | - | negative | 40 | 239.7 | 129.5 | 35.44 | 1.76 |
| tt_100C_1v80 | Y | A2 | - | negative | 2 | 65.9 | 38.8 | 30.03 | -7.60 |
| tt_100C_1v80 | Y | A2 | - | negative | 10 | 100.7 | 56.8 | 30.32 | -0.88 |
| tt_100C_1v80 | Y | A2 | - | negative | 40 | 228.0 | 121.0 | 29.88 | 0.30 |
| tt_100C_1v80 | Y | B1 | (!A1&A2) | negative | 2 | 30.9 | 30.1 | 20.14 | -2.26 |
| tt_100C_1v80 | Y | B1 | (!A1&A2) | negative | 10 | 48.4 | 48.3 | 20.59 | -1.50 |
| tt_100C_1v80 | Y | B1 | (!A1&A2) | negative | 40 | 110.6 | 112.4 | 20.61 | -0.40 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.7244 |
| ss_100C_1v60 | 3.4539 |
| ff_n40C_1v95 | 0.2842 |
| tt_100C_1v80 | 27.2552 |

## Devices (schematic netlist)

```
.subckt urow333__o21ai_2 A1 A2 B1 VGND VNB VPB VPWR Y
XMN0_0 Y B1 m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.75 nf=1 m=1
XMN0_1 m1 A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.75 nf=1 m=1
XMN0_2 m1 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.75 nf=1 m=1
XMN0_3 Y B1 m2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.75 nf=1 m=1
XMN0_4 m2 A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.75 nf=1 m=1
XMN0_5 m2 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.75 nf=1 m=1
XMP0_0 VPWR B1 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_1 n1 A2 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_2 VPWR A1 n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_3 VPWR B1 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_4 n2 A2 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_5 VPWR A1 n2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
