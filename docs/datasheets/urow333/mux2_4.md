# urow333__mux2_4

![layout](img/mux2_4.svg) ![symbol](img/mux2_4.sym.svg)

Size 8.64 x 3.33 um (18 sites of urow333_site), area 28.7712 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A0 | input | signal | 3.27 |
| A1 | input | signal | 3.36 |
| S | input | signal | 5.82 |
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
| tt_025C_1v80 | X | A0 | (!A1&!S) | positive | 2 | 187.7 | 190.8 | 57.23 | 69.53 |
| tt_025C_1v80 | X | A0 | (!A1&!S) | positive | 10 | 197.9 | 198.6 | 57.77 | 70.30 |
| tt_025C_1v80 | X | A0 | (!A1&!S) | positive | 40 | 232.1 | 218.3 | 59.25 | 71.90 |
| tt_025C_1v80 | X | A0 | (A1&!S) | positive | 2 | 188.8 | 227.9 | 57.23 | 69.53 |
| tt_025C_1v80 | X | A0 | (A1&!S) | positive | 10 | 199.0 | 235.7 | 57.77 | 70.30 |
| tt_025C_1v80 | X | A0 | (A1&!S) | positive | 40 | 233.2 | 255.4 | 59.25 | 71.90 |
| tt_025C_1v80 | X | A1 | (!A0&S) | positive | 2 | 168.3 | 162.5 | 52.68 | 66.48 |
| tt_025C_1v80 | X | A1 | (!A0&S) | positive | 10 | 178.5 | 170.4 | 53.21 | 67.24 |
| tt_025C_1v80 | X | A1 | (!A0&S) | positive | 40 | 212.7 | 190.1 | 54.71 | 68.85 |
| tt_025C_1v80 | X | A1 | (A0&S) | positive | 2 | 174.9 | 199.9 | 52.68 | 66.48 |
| tt_025C_1v80 | X | A1 | (A0&S) | positive | 10 | 185.1 | 207.7 | 53.21 | 67.24 |
| tt_025C_1v80 | X | A1 | (A0&S) | positive | 40 | 219.3 | 227.4 | 54.71 | 68.85 |
| tt_025C_1v80 | X | S | (!A0&A1) | positive | 2 | 170.3 | 184.2 | 52.72 | 79.18 |
| tt_025C_1v80 | X | S | (!A0&A1) | positive | 10 | 180.5 | 192.1 | 53.24 | 79.90 |
| tt_025C_1v80 | X | S | (!A0&A1) | positive | 40 | 214.7 | 211.8 | 54.75 | 81.42 |
| tt_025C_1v80 | X | S | (A0&!A1) | negative | 2 | 233.1 | 248.4 | 80.54 | 62.90 |
| tt_025C_1v80 | X | S | (A0&!A1) | negative | 10 | 243.2 | 256.3 | 81.11 | 63.59 |
| tt_025C_1v80 | X | S | (A0&!A1) | negative | 40 | 277.4 | 276.0 | 82.62 | 65.18 |
| ss_100C_1v60 | X | A0 | (!A1&!S) | positive | 2 | 284.8 | 271.7 | 46.66 | 55.23 |
| ss_100C_1v60 | X | A0 | (!A1&!S) | positive | 10 | 298.4 | 282.3 | 47.02 | 56.08 |
| ss_100C_1v60 | X | A0 | (!A1&!S) | positive | 40 | 342.8 | 309.7 | 48.02 | 57.57 |
| ss_100C_1v60 | X | A1 | (!A0&S) | positive | 2 | 250.2 | 231.0 | 42.33 | 52.76 |
| ss_100C_1v60 | X | A1 | (!A0&S) | positive | 10 | 263.9 | 241.6 | 43.08 | 53.56 |
| ss_100C_1v60 | X | A1 | (!A0&S) | positive | 40 | 308.2 | 269.0 | 44.84 | 55.06 |
| ss_100C_1v60 | X | S | (!A0&A1) | positive | 2 | 255.6 | 264.2 | 43.05 | 62.88 |
| ss_100C_1v60 | X | S | (!A0&A1) | positive | 10 | 269.2 | 274.8 | 43.31 | 63.76 |
| ss_100C_1v60 | X | S | (!A0&A1) | positive | 40 | 313.6 | 302.2 | 44.23 | 65.25 |
| ff_n40C_1v95 | X | A0 | (!A1&!S) | positive | 2 | 139.9 | 151.1 | 66.28 | 82.12 |
| ff_n40C_1v95 | X | A0 | (!A1&!S) | positive | 10 | 148.5 | 157.5 | 66.19 | 82.19 |
| ff_n40C_1v95 | X | A0 | (!A1&!S) | positive | 40 | 178.7 | 173.2 | 67.66 | 83.53 |
| ff_n40C_1v95 | X | A1 | (!A0&S) | positive | 2 | 127.4 | 128.8 | 60.99 | 78.77 |
| ff_n40C_1v95 | X | A1 | (!A0&S) | positive | 10 | 136.0 | 135.2 | 61.13 | 78.84 |
| ff_n40C_1v95 | X | A1 | (!A0&S) | positive | 40 | 166.3 | 150.9 | 62.75 | 80.19 |
| ff_n40C_1v95 | X | S | (!A0&A1) | positive | 2 | 127.7 | 143.9 | 60.74 | 93.52 |
| ff_n40C_1v95 | X | S | (!A0&A1) | positive | 10 | 136.3 | 150.3 | 61.49 | 93.53 |
| ff_n40C_1v95 | X | S | (!A0&A1) | positive | 40 | 166.6 | 166.0 | 62.52 | 94.88 |
| tt_100C_1v80 | X | A0 | (!A1&!S) | positive | 2 | 197.0 | 187.3 | 61.00 | 74.78 |
| tt_100C_1v80 | X | A0 | (!A1&!S) | positive | 10 | 207.1 | 195.4 | 61.28 | 74.93 |
| tt_100C_1v80 | X | A0 | (!A1&!S) | positive | 40 | 239.4 | 216.6 | 62.48 | 76.07 |
| tt_100C_1v80 | X | A1 | (!A0&S) | positive | 2 | 172.2 | 159.1 | 55.77 | 71.38 |
| tt_100C_1v80 | X | A1 | (!A0&S) | positive | 10 | 182.2 | 167.2 | 56.06 | 71.54 |
| tt_100C_1v80 | X | A1 | (!A0&S) | positive | 40 | 214.5 | 188.4 | 57.26 | 72.71 |
| tt_100C_1v80 | X | S | (!A0&A1) | positive | 2 | 174.6 | 178.2 | 56.06 | 84.51 |
| tt_100C_1v80 | X | S | (!A0&A1) | positive | 10 | 184.6 | 186.3 | 56.36 | 84.60 |
| tt_100C_1v80 | X | S | (!A0&A1) | positive | 40 | 217.0 | 207.6 | 57.56 | 85.85 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 2.6431 |
| ss_100C_1v60 | 13.3679 |
| ff_n40C_1v95 | 0.8367 |
| tt_100C_1v80 | 104.3526 |

## Devices (schematic netlist)

```
.subckt urow333__mux2_4 A0 A1 S VGND VNB VPB VPWR X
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
XMNO1 o1 Z VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMPO1 VPWR Z o1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.875 nf=1 m=1
XMNO2 o2 o1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.95 nf=1 m=1
XMPO2 VPWR o1 o2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 m=1
XMNO3 X o2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.9 nf=1 m=1
XMPO3 VPWR o2 X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
