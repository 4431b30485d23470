# urow333__mux2i_1

![layout](img/mux2i_1.svg) ![symbol](img/mux2i_1.sym.svg)

Size 3.84 x 3.33 um (8 sites of urow333_site), area 12.7872 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A0 | input | signal | 3.25 |
| A1 | input | signal | 3.32 |
| S | input | signal | 5.74 |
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
| tt_025C_1v80 | Y | A0 | (!A1&!S) | negative | 2 | 82.6 | 51.1 | 13.30 | 2.05 |
| tt_025C_1v80 | Y | A0 | (!A1&!S) | negative | 10 | 159.9 | 89.3 | 13.61 | 2.83 |
| tt_025C_1v80 | Y | A0 | (!A1&!S) | negative | 40 | 443.7 | 225.2 | 13.75 | 3.05 |
| tt_025C_1v80 | Y | A0 | (A1&!S) | negative | 2 | 112.9 | 45.0 | 13.30 | 2.05 |
| tt_025C_1v80 | Y | A0 | (A1&!S) | negative | 10 | 212.3 | 84.0 | 13.61 | 2.83 |
| tt_025C_1v80 | Y | A0 | (A1&!S) | negative | 40 | 577.8 | 221.2 | 13.75 | 3.05 |
| tt_025C_1v80 | Y | A1 | (!A0&S) | negative | 2 | 56.7 | 35.5 | 9.96 | -2.50 |
| tt_025C_1v80 | Y | A1 | (!A0&S) | negative | 10 | 129.6 | 72.1 | 10.34 | -1.26 |
| tt_025C_1v80 | Y | A1 | (!A0&S) | negative | 40 | 397.0 | 206.3 | 10.56 | -1.02 |
| tt_025C_1v80 | Y | A1 | (A0&S) | negative | 2 | 84.1 | 36.5 | 9.96 | -2.50 |
| tt_025C_1v80 | Y | A1 | (A0&S) | negative | 10 | 183.9 | 73.4 | 10.34 | -1.26 |
| tt_025C_1v80 | Y | A1 | (A0&S) | negative | 40 | 549.9 | 208.5 | 10.56 | -1.02 |
| tt_025C_1v80 | Y | S | (!A0&A1) | negative | 2 | 70.1 | 37.8 | 22.85 | -3.03 |
| tt_025C_1v80 | Y | S | (!A0&A1) | negative | 10 | 167.2 | 74.3 | 23.09 | -1.33 |
| tt_025C_1v80 | Y | S | (!A0&A1) | negative | 40 | 532.4 | 208.4 | 23.10 | -1.06 |
| tt_025C_1v80 | Y | S | (A0&!A1) | positive | 2 | 132.9 | 95.7 | 5.37 | 25.75 |
| tt_025C_1v80 | Y | S | (A0&!A1) | positive | 10 | 230.7 | 133.6 | 6.68 | 25.54 |
| tt_025C_1v80 | Y | S | (A0&!A1) | positive | 40 | 594.7 | 268.9 | 6.79 | 25.22 |
| ss_100C_1v60 | Y | A0 | (!A1&!S) | negative | 2 | 108.9 | 82.3 | 10.94 | 2.72 |
| ss_100C_1v60 | Y | A0 | (!A1&!S) | negative | 10 | 209.6 | 145.2 | 11.02 | 2.95 |
| ss_100C_1v60 | Y | A0 | (!A1&!S) | negative | 40 | 580.7 | 369.6 | 10.85 | 3.05 |
| ss_100C_1v60 | Y | A1 | (!A0&S) | negative | 2 | 73.1 | 54.4 | 8.18 | -1.14 |
| ss_100C_1v60 | Y | A1 | (!A0&S) | negative | 10 | 168.5 | 114.6 | 8.34 | -0.69 |
| ss_100C_1v60 | Y | A1 | (!A0&S) | negative | 40 | 519.0 | 336.4 | 8.24 | -0.54 |
| ss_100C_1v60 | Y | S | (!A0&A1) | negative | 2 | 91.2 | 60.2 | 18.61 | -0.79 |
| ss_100C_1v60 | Y | S | (!A0&A1) | negative | 10 | 219.2 | 120.1 | 18.57 | -0.52 |
| ss_100C_1v60 | Y | S | (!A0&A1) | negative | 40 | 699.6 | 341.8 | 18.20 | -0.41 |
| ff_n40C_1v95 | Y | A0 | (!A1&!S) | negative | 2 | 70.1 | 35.8 | 14.92 | 2.43 |
| ff_n40C_1v95 | Y | A0 | (!A1&!S) | negative | 10 | 137.4 | 62.2 | 15.38 | 2.43 |
| ff_n40C_1v95 | Y | A0 | (!A1&!S) | negative | 40 | 383.5 | 155.6 | 15.76 | 2.82 |
| ff_n40C_1v95 | Y | A1 | (!A0&S) | negative | 2 | 49.0 | 25.0 | 11.30 | -2.40 |
| ff_n40C_1v95 | Y | A1 | (!A0&S) | negative | 10 | 112.2 | 51.3 | 11.77 | -1.86 |
| ff_n40C_1v95 | Y | A1 | (!A0&S) | negative | 40 | 345.1 | 143.3 | 12.22 | -1.43 |
| ff_n40C_1v95 | Y | S | (!A0&A1) | negative | 2 | 59.5 | 25.8 | 26.16 | -2.43 |
| ff_n40C_1v95 | Y | S | (!A0&A1) | negative | 10 | 142.6 | 51.7 | 26.49 | -2.19 |
| ff_n40C_1v95 | Y | S | (!A0&A1) | negative | 40 | 457.0 | 143.8 | 26.74 | -1.55 |
| tt_100C_1v80 | Y | A0 | (!A1&!S) | negative | 2 | 77.4 | 58.8 | 14.11 | 3.77 |
| tt_100C_1v80 | Y | A0 | (!A1&!S) | negative | 10 | 147.7 | 102.1 | 14.41 | 3.73 |
| tt_100C_1v80 | Y | A0 | (!A1&!S) | negative | 40 | 404.9 | 256.8 | 14.55 | 3.89 |
| tt_100C_1v80 | Y | A1 | (!A0&S) | negative | 2 | 52.3 | 39.0 | 10.51 | -1.34 |
| tt_100C_1v80 | Y | A1 | (!A0&S) | negative | 10 | 119.0 | 80.7 | 10.84 | -0.92 |
| tt_100C_1v80 | Y | A1 | (!A0&S) | negative | 40 | 364.5 | 233.7 | 11.03 | -0.83 |
| tt_100C_1v80 | Y | S | (!A0&A1) | negative | 2 | 63.3 | 41.8 | 23.71 | -0.73 |
| tt_100C_1v80 | Y | S | (!A0&A1) | negative | 10 | 151.1 | 83.3 | 23.90 | -0.65 |
| tt_100C_1v80 | Y | S | (!A0&A1) | negative | 40 | 484.3 | 236.4 | 23.91 | -0.44 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.6668 |
| ss_100C_1v60 | 3.4318 |
| ff_n40C_1v95 | 0.2398 |
| tt_100C_1v80 | 24.6355 |

## Devices (schematic netlist)

```
.subckt urow333__mux2i_1 A0 A1 S VGND VNB VPB VPWR Y
XMN0 n0 SB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN1 Y A0 n0 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN2 Y A1 n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN3 n1 S VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMP0 VPWR SB pm VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.945 nf=1 m=1
XMP1 pm A0 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.945 nf=1 m=1
XMP2 Y A1 pm VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.945 nf=1 m=1
XMP3 pm S Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.945 nf=1 m=1
XMNI SB S VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMPI VPWR S SB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.945 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
