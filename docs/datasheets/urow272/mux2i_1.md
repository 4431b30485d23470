# urow272__mux2i_1

![layout](img/mux2i_1.svg) ![symbol](img/mux2i_1.sym.svg)

Size 4.14 x 2.72 um (9 sites of urow272_site), area 11.2608 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A0 | input | signal | 2.48 |
| A1 | input | signal | 2.51 |
| S | input | signal | 4.38 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Y | output | signal |  |

## Function

- Y = (!A0&!S) | (!A1&S)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | Y | A0 | (!A1&!S) | negative | 2 | 85.5 | 65.0 | 10.11 | 1.72 |
| tt_025C_1v80 | Y | A0 | (!A1&!S) | negative | 10 | 180.4 | 124.5 | 10.28 | 2.26 |
| tt_025C_1v80 | Y | A0 | (!A1&!S) | negative | 40 | 530.7 | 337.7 | 10.39 | 2.38 |
| tt_025C_1v80 | Y | A0 | (A1&!S) | negative | 2 | 112.3 | 57.1 | 10.11 | 1.72 |
| tt_025C_1v80 | Y | A0 | (A1&!S) | negative | 10 | 234.5 | 117.7 | 10.28 | 2.26 |
| tt_025C_1v80 | Y | A0 | (A1&!S) | negative | 40 | 686.4 | 332.5 | 10.39 | 2.38 |
| tt_025C_1v80 | Y | A1 | (!A0&S) | negative | 2 | 58.9 | 43.8 | 7.39 | -1.89 |
| tt_025C_1v80 | Y | A1 | (!A0&S) | negative | 10 | 148.5 | 101.0 | 7.64 | -1.04 |
| tt_025C_1v80 | Y | A1 | (!A0&S) | negative | 40 | 478.6 | 312.2 | 7.79 | -0.88 |
| tt_025C_1v80 | Y | A1 | (A0&S) | negative | 2 | 83.8 | 44.8 | 7.39 | -1.89 |
| tt_025C_1v80 | Y | A1 | (A0&S) | negative | 10 | 206.6 | 102.5 | 7.64 | -1.04 |
| tt_025C_1v80 | Y | A1 | (A0&S) | negative | 40 | 658.9 | 314.9 | 7.79 | -0.88 |
| tt_025C_1v80 | Y | S | (!A0&A1) | negative | 2 | 69.1 | 45.4 | 17.11 | -2.21 |
| tt_025C_1v80 | Y | S | (!A0&A1) | negative | 10 | 189.1 | 102.5 | 17.21 | -1.22 |
| tt_025C_1v80 | Y | S | (!A0&A1) | negative | 40 | 640.9 | 313.7 | 17.31 | -1.06 |
| tt_025C_1v80 | Y | S | (A0&!A1) | positive | 2 | 139.1 | 107.7 | 3.88 | 20.41 |
| tt_025C_1v80 | Y | S | (A0&!A1) | positive | 10 | 259.8 | 166.2 | 4.56 | 20.16 |
| tt_025C_1v80 | Y | S | (A0&!A1) | positive | 40 | 710.7 | 378.6 | 4.59 | 20.03 |
| ss_100C_1v60 | Y | A0 | (!A1&!S) | negative | 2 | 114.2 | 112.4 | 8.20 | 2.44 |
| ss_100C_1v60 | Y | A0 | (!A1&!S) | negative | 10 | 240.4 | 216.5 | 7.75 | 2.30 |
| ss_100C_1v60 | Y | A0 | (!A1&!S) | negative | 40 | 707.9 | 592.1 | 8.35 | 2.13 |
| ss_100C_1v60 | Y | A1 | (!A0&S) | negative | 2 | 76.7 | 71.3 | 6.00 | -0.85 |
| ss_100C_1v60 | Y | A1 | (!A0&S) | negative | 10 | 196.2 | 172.1 | 5.66 | -0.64 |
| ss_100C_1v60 | Y | A1 | (!A0&S) | negative | 40 | 638.0 | 544.7 | 6.24 | -0.68 |
| ss_100C_1v60 | Y | S | (!A0&A1) | negative | 2 | 90.5 | 76.7 | 13.77 | -0.61 |
| ss_100C_1v60 | Y | S | (!A0&A1) | negative | 10 | 251.4 | 177.1 | 12.85 | -0.65 |
| ss_100C_1v60 | Y | S | (!A0&A1) | negative | 40 | 857.1 | 549.6 | 13.97 | -0.90 |
| ff_n40C_1v95 | Y | A0 | (!A1&!S) | negative | 2 | 68.3 | 44.5 | 11.51 | 2.24 |
| ff_n40C_1v95 | Y | A0 | (!A1&!S) | negative | 10 | 144.7 | 84.1 | 11.75 | 1.97 |
| ff_n40C_1v95 | Y | A0 | (!A1&!S) | negative | 40 | 425.8 | 225.8 | 11.97 | 2.18 |
| ff_n40C_1v95 | Y | A1 | (!A0&S) | negative | 2 | 48.3 | 30.7 | 8.48 | -1.73 |
| ff_n40C_1v95 | Y | A1 | (!A0&S) | negative | 10 | 119.9 | 69.4 | 8.77 | -1.49 |
| ff_n40C_1v95 | Y | A1 | (!A0&S) | negative | 40 | 384.6 | 209.8 | 9.04 | -1.23 |
| ff_n40C_1v95 | Y | S | (!A0&A1) | negative | 2 | 55.8 | 30.5 | 19.79 | -1.68 |
| ff_n40C_1v95 | Y | S | (!A0&A1) | negative | 10 | 151.2 | 68.9 | 19.87 | -1.91 |
| ff_n40C_1v95 | Y | S | (!A0&A1) | negative | 40 | 512.0 | 209.3 | 20.06 | -1.56 |
| tt_100C_1v80 | Y | A0 | (!A1&!S) | negative | 2 | 80.0 | 74.9 | 10.72 | 2.86 |
| tt_100C_1v80 | Y | A0 | (!A1&!S) | negative | 10 | 166.1 | 141.9 | 10.91 | 2.97 |
| tt_100C_1v80 | Y | A0 | (!A1&!S) | negative | 40 | 483.0 | 383.2 | 11.42 | 3.08 |
| tt_100C_1v80 | Y | A1 | (!A0&S) | negative | 2 | 54.1 | 48.2 | 7.78 | -1.34 |
| tt_100C_1v80 | Y | A1 | (!A0&S) | negative | 10 | 136.0 | 113.1 | 8.01 | -0.82 |
| tt_100C_1v80 | Y | A1 | (!A0&S) | negative | 40 | 438.5 | 352.8 | 8.53 | -0.67 |
| tt_100C_1v80 | Y | S | (!A0&A1) | negative | 2 | 62.3 | 50.3 | 17.71 | -1.24 |
| tt_100C_1v80 | Y | S | (!A0&A1) | negative | 10 | 170.7 | 115.1 | 17.84 | -0.78 |
| tt_100C_1v80 | Y | S | (!A0&A1) | negative | 40 | 582.1 | 354.7 | 18.68 | -0.62 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.4812 |
| ss_100C_1v60 | 2.6295 |
| ff_n40C_1v95 | 0.1889 |
| tt_100C_1v80 | 17.1329 |

## Devices (schematic netlist)

```
.subckt urow272__mux2i_1 A0 A1 S VGND VNB VPB VPWR Y
XMN0 n0 SB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN1 Y A0 n0 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN2 Y A1 n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN3 n1 S VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMP0 VPWR SB pm VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.755 nf=1 m=1
XMP1 pm A0 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.755 nf=1 m=1
XMP2 Y A1 pm VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.755 nf=1 m=1
XMP3 pm S Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.755 nf=1 m=1
XMNI SB S VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMPI VPWR S SB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.755 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
