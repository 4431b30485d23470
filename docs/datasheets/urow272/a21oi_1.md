# urow272__a21oi_1

![layout](img/a21oi_1.svg) ![symbol](img/a21oi_1.sym.svg)

Size 2.30 x 2.72 um (5 sites of urow272_site), area 6.2560 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A1 | input | signal | 2.99 |
| A2 | input | signal | 3.00 |
| B1 | input | signal | 3.02 |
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
| tt_025C_1v80 | Y | A1 | - | negative | 2 | 87.2 | 48.9 | 11.70 | -0.27 |
| tt_025C_1v80 | Y | A1 | - | negative | 10 | 181.5 | 92.6 | 11.99 | 0.53 |
| tt_025C_1v80 | Y | A1 | - | negative | 40 | 528.4 | 249.6 | 12.17 | -0.18 |
| tt_025C_1v80 | Y | A2 | - | negative | 2 | 98.5 | 50.8 | 13.99 | -0.02 |
| tt_025C_1v80 | Y | A2 | - | negative | 10 | 191.8 | 94.6 | 14.11 | 0.61 |
| tt_025C_1v80 | Y | A2 | - | negative | 40 | 538.3 | 251.6 | 14.19 | -0.01 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2) | negative | 2 | 54.7 | 29.4 | 9.93 | -2.44 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2) | negative | 10 | 123.7 | 56.7 | 10.20 | -1.31 |
| tt_025C_1v80 | Y | B1 | (!A1&!A2) | negative | 40 | 378.0 | 154.7 | 10.43 | -1.92 |
| tt_025C_1v80 | Y | B1 | (!A1&A2) | negative | 2 | 66.7 | 29.6 | 9.93 | -2.44 |
| tt_025C_1v80 | Y | B1 | (!A1&A2) | negative | 10 | 160.9 | 56.9 | 10.20 | -1.31 |
| tt_025C_1v80 | Y | B1 | (!A1&A2) | negative | 40 | 507.9 | 154.9 | 10.43 | -1.92 |
| tt_025C_1v80 | Y | B1 | (A1&!A2) | negative | 2 | 79.5 | 30.1 | 9.93 | -2.44 |
| tt_025C_1v80 | Y | B1 | (A1&!A2) | negative | 10 | 173.6 | 57.5 | 10.20 | -1.31 |
| tt_025C_1v80 | Y | B1 | (A1&!A2) | negative | 40 | 520.9 | 156.0 | 10.43 | -1.92 |
| ss_100C_1v60 | Y | A1 | - | negative | 2 | 115.4 | 79.9 | 9.69 | 0.47 |
| ss_100C_1v60 | Y | A1 | - | negative | 10 | 238.5 | 153.3 | 9.93 | 0.57 |
| ss_100C_1v60 | Y | A1 | - | negative | 40 | 693.6 | 417.6 | 10.57 | 0.64 |
| ss_100C_1v60 | Y | A2 | - | negative | 2 | 129.9 | 85.3 | 11.50 | 0.61 |
| ss_100C_1v60 | Y | A2 | - | negative | 10 | 252.2 | 158.5 | 11.65 | 0.65 |
| ss_100C_1v60 | Y | A2 | - | negative | 40 | 707.3 | 422.9 | 12.23 | 0.72 |
| ss_100C_1v60 | Y | B1 | (!A1&!A2) | negative | 2 | 70.5 | 42.8 | 8.24 | -1.56 |
| ss_100C_1v60 | Y | B1 | (!A1&!A2) | negative | 10 | 160.6 | 83.9 | 8.50 | -1.16 |
| ss_100C_1v60 | Y | B1 | (!A1&!A2) | negative | 40 | 493.0 | 235.4 | 9.16 | -1.07 |
| ff_n40C_1v95 | Y | A1 | - | negative | 2 | 73.2 | 34.0 | 13.17 | -0.95 |
| ff_n40C_1v95 | Y | A1 | - | negative | 10 | 154.2 | 64.0 | 13.47 | -0.63 |
| ff_n40C_1v95 | Y | A1 | - | negative | 40 | 451.8 | 170.7 | 13.79 | -0.45 |
| ff_n40C_1v95 | Y | A2 | - | negative | 2 | 82.8 | 34.2 | 15.85 | -0.75 |
| ff_n40C_1v95 | Y | A2 | - | negative | 10 | 162.8 | 64.3 | 15.93 | -0.50 |
| ff_n40C_1v95 | Y | A2 | - | negative | 40 | 459.8 | 171.0 | 16.07 | -0.34 |
| ff_n40C_1v95 | Y | B1 | (!A1&!A2) | negative | 2 | 47.0 | 21.1 | 11.26 | -3.10 |
| ff_n40C_1v95 | Y | B1 | (!A1&!A2) | negative | 10 | 106.3 | 42.5 | 11.45 | -2.35 |
| ff_n40C_1v95 | Y | B1 | (!A1&!A2) | negative | 40 | 327.1 | 113.3 | 11.78 | -2.17 |
| tt_100C_1v80 | Y | A1 | - | negative | 2 | 81.2 | 55.5 | 12.26 | 0.71 |
| tt_100C_1v80 | Y | A1 | - | negative | 10 | 167.1 | 105.2 | 12.65 | 0.61 |
| tt_100C_1v80 | Y | A1 | - | negative | 40 | 484.0 | 283.7 | 12.77 | 0.12 |
| tt_100C_1v80 | Y | A2 | - | negative | 2 | 91.3 | 57.9 | 14.71 | 0.85 |
| tt_100C_1v80 | Y | A2 | - | negative | 10 | 176.6 | 107.6 | 14.90 | 0.74 |
| tt_100C_1v80 | Y | A2 | - | negative | 40 | 492.9 | 286.1 | 14.93 | 0.61 |
| tt_100C_1v80 | Y | B1 | (!A1&!A2) | negative | 2 | 50.4 | 31.4 | 10.28 | -1.93 |
| tt_100C_1v80 | Y | B1 | (!A1&!A2) | negative | 10 | 113.5 | 61.5 | 10.61 | -1.59 |
| tt_100C_1v80 | Y | B1 | (!A1&!A2) | negative | 40 | 347.0 | 170.4 | 10.76 | -1.91 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.3026 |
| ss_100C_1v60 | 1.5784 |
| ff_n40C_1v95 | 0.1219 |
| tt_100C_1v80 | 10.8612 |

## Devices (schematic netlist)

```
.subckt urow272__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
XMN0_0 Y A1 m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.55 nf=1 m=1
XMN0_1 m1 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.55 nf=1 m=1
XMN0_2 Y B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.55 nf=1 m=1
XMP0_0 n1 B1 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_1 VPWR A1 n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_2 VPWR A2 n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
