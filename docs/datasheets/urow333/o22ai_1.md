# urow333__o22ai_1

![layout](img/o22ai_1.svg) ![symbol](img/o22ai_1.sym.svg)

Size 3.36 x 3.33 um (7 sites of urow333_site), area 11.1888 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A1 | input | signal | 4.24 |
| A2 | input | signal | 4.18 |
| B1 | input | signal | 4.14 |
| B2 | input | signal | 4.16 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Y | output | signal |  |

## Function

- Y = (!A1&!A2) | (!B1&!B2)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | Y | A1 | (!A2&!B1&B2) | negative | 2 | 94.3 | 37.5 | 18.23 | 2.25 |
| tt_025C_1v80 | Y | A1 | (!A2&!B1&B2) | negative | 10 | 169.4 | 61.4 | 18.62 | 2.54 |
| tt_025C_1v80 | Y | A1 | (!A2&!B1&B2) | negative | 40 | 445.1 | 146.9 | 19.00 | 2.30 |
| tt_025C_1v80 | Y | A1 | (!A2&B1&!B2) | negative | 2 | 95.6 | 43.6 | 18.23 | 2.25 |
| tt_025C_1v80 | Y | A1 | (!A2&B1&!B2) | negative | 10 | 170.8 | 67.8 | 18.62 | 2.54 |
| tt_025C_1v80 | Y | A1 | (!A2&B1&!B2) | negative | 40 | 446.7 | 153.7 | 19.00 | 2.30 |
| tt_025C_1v80 | Y | A1 | (!A2&B1&B2) | negative | 2 | 93.7 | 32.7 | 18.23 | 2.25 |
| tt_025C_1v80 | Y | A1 | (!A2&B1&B2) | negative | 10 | 168.6 | 52.3 | 18.62 | 2.54 |
| tt_025C_1v80 | Y | A1 | (!A2&B1&B2) | negative | 40 | 444.2 | 121.1 | 19.00 | 2.30 |
| tt_025C_1v80 | Y | A2 | (!A1&!B1&B2) | negative | 2 | 73.5 | 31.6 | 15.31 | -0.57 |
| tt_025C_1v80 | Y | A2 | (!A1&!B1&B2) | negative | 10 | 148.9 | 54.8 | 15.74 | 0.08 |
| tt_025C_1v80 | Y | A2 | (!A1&!B1&B2) | negative | 40 | 424.9 | 139.0 | 16.18 | -0.08 |
| tt_025C_1v80 | Y | A2 | (!A1&B1&!B2) | negative | 2 | 74.8 | 37.5 | 15.31 | -0.57 |
| tt_025C_1v80 | Y | A2 | (!A1&B1&!B2) | negative | 10 | 150.3 | 60.9 | 15.74 | 0.08 |
| tt_025C_1v80 | Y | A2 | (!A1&B1&!B2) | negative | 40 | 426.6 | 145.7 | 16.18 | -0.08 |
| tt_025C_1v80 | Y | A2 | (!A1&B1&B2) | negative | 2 | 72.9 | 28.1 | 15.31 | -0.57 |
| tt_025C_1v80 | Y | A2 | (!A1&B1&B2) | negative | 10 | 148.0 | 47.3 | 15.74 | 0.08 |
| tt_025C_1v80 | Y | A2 | (!A1&B1&B2) | negative | 40 | 423.9 | 114.9 | 16.18 | -0.08 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&!B2) | negative | 2 | 118.2 | 43.1 | 26.21 | 1.51 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&!B2) | negative | 10 | 192.6 | 66.4 | 26.33 | 1.59 |
| tt_025C_1v80 | Y | B1 | (!A1&A2&!B2) | negative | 40 | 467.5 | 151.0 | 26.46 | 1.41 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&!B2) | negative | 2 | 118.9 | 49.7 | 26.21 | 1.51 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&!B2) | negative | 10 | 193.3 | 74.1 | 26.33 | 1.59 |
| tt_025C_1v80 | Y | B1 | (A1&!A2&!B2) | negative | 40 | 468.3 | 159.9 | 26.46 | 1.41 |
| tt_025C_1v80 | Y | B1 | (A1&A2&!B2) | negative | 2 | 127.6 | 38.4 | 26.21 | 1.51 |
| tt_025C_1v80 | Y | B1 | (A1&A2&!B2) | negative | 10 | 201.9 | 56.5 | 26.33 | 1.59 |
| tt_025C_1v80 | Y | B1 | (A1&A2&!B2) | negative | 40 | 476.7 | 121.6 | 26.46 | 1.41 |
| tt_025C_1v80 | Y | B2 | (!A1&A2&!B1) | negative | 2 | 105.8 | 38.4 | 23.61 | 0.57 |
| tt_025C_1v80 | Y | B2 | (!A1&A2&!B1) | negative | 10 | 180.5 | 61.5 | 23.79 | 1.14 |
| tt_025C_1v80 | Y | B2 | (!A1&A2&!B1) | negative | 40 | 455.6 | 145.7 | 23.96 | 0.91 |
| tt_025C_1v80 | Y | B2 | (A1&!A2&!B1) | negative | 2 | 106.5 | 44.6 | 23.61 | 0.57 |
| tt_025C_1v80 | Y | B2 | (A1&!A2&!B1) | negative | 10 | 181.2 | 68.9 | 23.79 | 1.14 |
| tt_025C_1v80 | Y | B2 | (A1&!A2&!B1) | negative | 40 | 456.5 | 154.6 | 23.96 | 0.91 |
| tt_025C_1v80 | Y | B2 | (A1&A2&!B1) | negative | 2 | 115.2 | 34.9 | 23.61 | 0.57 |
| tt_025C_1v80 | Y | B2 | (A1&A2&!B1) | negative | 10 | 189.7 | 53.0 | 23.79 | 1.14 |
| tt_025C_1v80 | Y | B2 | (A1&A2&!B1) | negative | 40 | 464.8 | 117.6 | 23.96 | 0.91 |
| ss_100C_1v60 | Y | A1 | (!A2&!B1&B2) | negative | 2 | 126.8 | 56.6 | 15.34 | 2.58 |
| ss_100C_1v60 | Y | A1 | (!A2&!B1&B2) | negative | 10 | 224.7 | 94.6 | 15.61 | 3.39 |
| ss_100C_1v60 | Y | A1 | (!A2&!B1&B2) | negative | 40 | 585.0 | 229.5 | 15.72 | 2.51 |
| ss_100C_1v60 | Y | A2 | (!A1&!B1&B2) | negative | 2 | 98.6 | 46.8 | 12.94 | 0.14 |
| ss_100C_1v60 | Y | A2 | (!A1&!B1&B2) | negative | 10 | 196.9 | 82.8 | 13.26 | 0.84 |
| ss_100C_1v60 | Y | A2 | (!A1&!B1&B2) | negative | 40 | 557.6 | 215.8 | 13.40 | 0.16 |
| ss_100C_1v60 | Y | B1 | (!A1&A2&!B2) | negative | 2 | 158.1 | 66.4 | 21.80 | 1.75 |
| ss_100C_1v60 | Y | B1 | (!A1&A2&!B2) | negative | 10 | 255.9 | 103.0 | 21.90 | 2.44 |
| ss_100C_1v60 | Y | B1 | (!A1&A2&!B2) | negative | 40 | 616.5 | 236.5 | 21.87 | 1.67 |
| ss_100C_1v60 | Y | B2 | (!A1&A2&!B1) | negative | 2 | 141.5 | 58.6 | 19.69 | 1.16 |
| ss_100C_1v60 | Y | B2 | (!A1&A2&!B1) | negative | 10 | 239.6 | 94.6 | 19.82 | 1.66 |
| ss_100C_1v60 | Y | B2 | (!A1&A2&!B1) | negative | 40 | 600.4 | 227.5 | 19.87 | 1.05 |
| ff_n40C_1v95 | Y | A1 | (!A2&!B1&B2) | negative | 2 | 77.3 | 26.6 | 20.08 | 1.33 |
| ff_n40C_1v95 | Y | A1 | (!A2&!B1&B2) | negative | 10 | 141.0 | 44.2 | 20.58 | 1.62 |
| ff_n40C_1v95 | Y | A1 | (!A2&!B1&B2) | negative | 40 | 375.1 | 104.4 | 21.35 | 1.56 |
| ff_n40C_1v95 | Y | A2 | (!A1&!B1&B2) | negative | 2 | 60.4 | 22.3 | 16.89 | -1.38 |
| ff_n40C_1v95 | Y | A2 | (!A1&!B1&B2) | negative | 10 | 123.9 | 40.0 | 17.36 | -0.65 |
| ff_n40C_1v95 | Y | A2 | (!A1&!B1&B2) | negative | 40 | 358.2 | 99.3 | 18.16 | -0.60 |
| ff_n40C_1v95 | Y | B1 | (!A1&A2&!B2) | negative | 2 | 96.8 | 30.1 | 29.17 | 0.62 |
| ff_n40C_1v95 | Y | B1 | (!A1&A2&!B2) | negative | 10 | 159.8 | 47.1 | 29.37 | 0.74 |
| ff_n40C_1v95 | Y | B1 | (!A1&A2&!B2) | negative | 40 | 392.6 | 106.9 | 29.75 | 0.66 |
| ff_n40C_1v95 | Y | B2 | (!A1&A2&!B1) | negative | 2 | 86.4 | 26.7 | 26.30 | -0.22 |
| ff_n40C_1v95 | Y | B2 | (!A1&A2&!B1) | negative | 10 | 149.4 | 43.9 | 26.51 | 0.43 |
| ff_n40C_1v95 | Y | B2 | (!A1&A2&!B1) | negative | 40 | 382.5 | 103.4 | 26.95 | 0.38 |
| tt_100C_1v80 | Y | A1 | (!A2&!B1&B2) | negative | 2 | 88.7 | 42.0 | 19.18 | 2.92 |
| tt_100C_1v80 | Y | A1 | (!A2&!B1&B2) | negative | 10 | 157.7 | 69.5 | 19.56 | 4.24 |
| tt_100C_1v80 | Y | A1 | (!A2&!B1&B2) | negative | 40 | 410.7 | 167.2 | 19.92 | 3.53 |
| tt_100C_1v80 | Y | A2 | (!A1&!B1&B2) | negative | 2 | 68.1 | 34.6 | 15.92 | -0.49 |
| tt_100C_1v80 | Y | A2 | (!A1&!B1&B2) | negative | 10 | 137.1 | 61.0 | 16.33 | 1.11 |
| tt_100C_1v80 | Y | A2 | (!A1&!B1&B2) | negative | 40 | 390.4 | 157.4 | 16.72 | 0.56 |
| tt_100C_1v80 | Y | B1 | (!A1&A2&!B2) | negative | 2 | 109.5 | 48.1 | 27.63 | 1.90 |
| tt_100C_1v80 | Y | B1 | (!A1&A2&!B2) | negative | 10 | 178.0 | 74.7 | 27.77 | 3.49 |
| tt_100C_1v80 | Y | B1 | (!A1&A2&!B2) | negative | 40 | 430.5 | 171.5 | 27.88 | 2.34 |
| tt_100C_1v80 | Y | B2 | (!A1&A2&!B1) | negative | 2 | 97.5 | 42.2 | 24.72 | 0.77 |
| tt_100C_1v80 | Y | B2 | (!A1&A2&!B1) | negative | 10 | 166.1 | 68.6 | 24.89 | 2.31 |
| tt_100C_1v80 | Y | B2 | (!A1&A2&!B1) | negative | 40 | 418.7 | 165.1 | 25.03 | 1.68 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.3762 |
| ss_100C_1v60 | 1.8851 |
| ff_n40C_1v95 | 0.1622 |
| tt_100C_1v80 | 14.2757 |

## Devices (schematic netlist)

```
.subckt urow333__o22ai_1 A1 A2 B1 B2 VGND VNB VPB VPWR Y
XMN0_0 Y A1 m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_1 Y A2 m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_2 m1 B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_3 m1 B2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMP0_0 n1 A2 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_1 VPWR A1 n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_2 n2 B2 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_3 VPWR B1 n2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
