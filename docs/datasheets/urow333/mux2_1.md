# urow333__mux2_1

![layout](img/mux2_1.svg) ![symbol](img/mux2_1.sym.svg)

Size 4.80 x 3.33 um (10 sites of urow333_site), area 15.9840 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A0 | input | signal | 3.29 |
| A1 | input | signal | 3.38 |
| S | input | signal | 5.86 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| X | output | signal |  |

## Function

- X = (A0&!S) | (A1&S)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | X | A0 | (!A1&!S) | positive | 2 | 98.2 | 119.8 | 12.05 | 23.11 |
| tt_025C_1v80 | X | A0 | (!A1&!S) | positive | 10 | 137.6 | 147.1 | 12.32 | 23.31 |
| tt_025C_1v80 | X | A0 | (!A1&!S) | positive | 40 | 271.2 | 214.2 | 12.89 | 23.65 |
| tt_025C_1v80 | X | A0 | (A1&!S) | positive | 2 | 97.5 | 155.0 | 12.05 | 23.11 |
| tt_025C_1v80 | X | A0 | (A1&!S) | positive | 10 | 138.6 | 185.2 | 12.32 | 23.31 |
| tt_025C_1v80 | X | A0 | (A1&!S) | positive | 40 | 272.7 | 255.0 | 12.89 | 23.65 |
| tt_025C_1v80 | X | A1 | (!A0&S) | positive | 2 | 79.7 | 93.3 | 7.39 | 20.05 |
| tt_025C_1v80 | X | A1 | (!A0&S) | positive | 10 | 118.4 | 118.6 | 7.81 | 20.26 |
| tt_025C_1v80 | X | A1 | (!A0&S) | positive | 40 | 251.0 | 181.5 | 8.33 | 20.59 |
| tt_025C_1v80 | X | A1 | (A0&S) | positive | 2 | 84.9 | 127.2 | 7.39 | 20.05 |
| tt_025C_1v80 | X | A1 | (A0&S) | positive | 10 | 124.9 | 157.3 | 7.81 | 20.26 |
| tt_025C_1v80 | X | A1 | (A0&S) | positive | 40 | 257.9 | 226.8 | 8.33 | 20.59 |
| tt_025C_1v80 | X | S | (!A0&A1) | positive | 2 | 81.6 | 111.3 | 7.36 | 32.77 |
| tt_025C_1v80 | X | S | (!A0&A1) | positive | 10 | 120.3 | 141.4 | 7.82 | 32.90 |
| tt_025C_1v80 | X | S | (!A0&A1) | positive | 40 | 253.0 | 210.8 | 8.38 | 33.25 |
| tt_025C_1v80 | X | S | (A0&!A1) | negative | 2 | 143.6 | 175.6 | 35.35 | 16.52 |
| tt_025C_1v80 | X | S | (A0&!A1) | negative | 10 | 183.0 | 205.7 | 35.53 | 16.69 |
| tt_025C_1v80 | X | S | (A0&!A1) | negative | 40 | 316.5 | 275.2 | 36.02 | 17.02 |
| ss_100C_1v60 | X | A0 | (!A1&!S) | positive | 2 | 153.6 | 169.4 | 10.30 | 18.58 |
| ss_100C_1v60 | X | A0 | (!A1&!S) | positive | 10 | 207.0 | 208.1 | 11.04 | 18.86 |
| ss_100C_1v60 | X | A0 | (!A1&!S) | positive | 40 | 379.0 | 303.9 | 11.06 | 19.14 |
| ss_100C_1v60 | X | A1 | (!A0&S) | positive | 2 | 120.9 | 131.7 | 6.40 | 16.06 |
| ss_100C_1v60 | X | A1 | (!A0&S) | positive | 10 | 172.7 | 167.1 | 6.72 | 16.34 |
| ss_100C_1v60 | X | A1 | (!A0&S) | positive | 40 | 342.9 | 256.9 | 7.08 | 16.61 |
| ss_100C_1v60 | X | S | (!A0&A1) | positive | 2 | 126.0 | 160.6 | 6.50 | 26.29 |
| ss_100C_1v60 | X | S | (!A0&A1) | positive | 10 | 178.0 | 201.9 | 7.68 | 26.57 |
| ss_100C_1v60 | X | S | (!A0&A1) | positive | 40 | 348.2 | 300.4 | 7.33 | 26.82 |
| ff_n40C_1v95 | X | A0 | (!A1&!S) | positive | 2 | 71.1 | 95.9 | 13.10 | 26.97 |
| ff_n40C_1v95 | X | A0 | (!A1&!S) | positive | 10 | 104.9 | 117.0 | 13.36 | 26.83 |
| ff_n40C_1v95 | X | A0 | (!A1&!S) | positive | 40 | 224.0 | 168.4 | 13.92 | 27.11 |
| ff_n40C_1v95 | X | A1 | (!A0&S) | positive | 2 | 59.2 | 74.5 | 8.08 | 23.57 |
| ff_n40C_1v95 | X | A1 | (!A0&S) | positive | 10 | 92.5 | 94.4 | 8.51 | 23.49 |
| ff_n40C_1v95 | X | A1 | (!A0&S) | positive | 40 | 211.2 | 142.5 | 9.11 | 23.77 |
| ff_n40C_1v95 | X | S | (!A0&A1) | positive | 2 | 59.4 | 86.3 | 7.78 | 38.47 |
| ff_n40C_1v95 | X | S | (!A0&A1) | positive | 10 | 92.7 | 110.2 | 8.41 | 38.20 |
| ff_n40C_1v95 | X | S | (!A0&A1) | positive | 40 | 211.5 | 163.9 | 8.99 | 38.46 |
| tt_100C_1v80 | X | A0 | (!A1&!S) | positive | 2 | 106.8 | 115.7 | 13.49 | 25.11 |
| tt_100C_1v80 | X | A0 | (!A1&!S) | positive | 10 | 145.6 | 144.7 | 13.52 | 24.92 |
| tt_100C_1v80 | X | A0 | (!A1&!S) | positive | 40 | 271.3 | 217.6 | 13.94 | 24.98 |
| tt_100C_1v80 | X | A1 | (!A0&S) | positive | 2 | 83.3 | 89.6 | 8.07 | 21.66 |
| tt_100C_1v80 | X | A1 | (!A0&S) | positive | 10 | 121.0 | 116.2 | 8.35 | 21.54 |
| tt_100C_1v80 | X | A1 | (!A0&S) | positive | 40 | 245.6 | 184.7 | 8.80 | 21.62 |
| tt_100C_1v80 | X | S | (!A0&A1) | positive | 2 | 85.6 | 105.3 | 8.29 | 34.92 |
| tt_100C_1v80 | X | S | (!A0&A1) | positive | 10 | 123.4 | 136.4 | 8.63 | 34.60 |
| tt_100C_1v80 | X | S | (!A0&A1) | positive | 40 | 248.0 | 211.5 | 9.14 | 34.65 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.9619 |
| ss_100C_1v60 | 4.8917 |
| ff_n40C_1v95 | 0.3323 |
| tt_100C_1v80 | 36.4900 |

## Devices (schematic netlist)

```
.subckt urow333__mux2_1 A0 A1 S VGND VNB VPB VPWR X
XMN0 n0 SB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN1 Z A0 n0 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN2 Z A1 n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN3 n1 S VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMP0 VPWR SB pm VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.945 nf=1 m=1
XMP1 pm A0 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.945 nf=1 m=1
XMP2 Z A1 pm VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.945 nf=1 m=1
XMP3 pm S Z VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.945 nf=1 m=1
XMNI SB S VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMPI VPWR S SB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.945 nf=1 m=1
XMNO X Z VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMPO VPWR Z X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
