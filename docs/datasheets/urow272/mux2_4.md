# urow272__mux2_4

![layout](img/mux2_4.svg) ![symbol](img/mux2_4.sym.svg)

Size 8.74 x 2.72 um (19 sites of urow272_site), area 23.7728 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A0 | input | signal | 2.46 |
| A1 | input | signal | 2.49 |
| S | input | signal | 4.36 |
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
| tt_025C_1v80 | X | A0 | (!A1&!S) | positive | 2 | 203.6 | 193.3 | 43.85 | 52.00 |
| tt_025C_1v80 | X | A0 | (!A1&!S) | positive | 10 | 216.3 | 203.5 | 44.08 | 52.75 |
| tt_025C_1v80 | X | A0 | (!A1&!S) | positive | 40 | 259.1 | 229.8 | 45.76 | 54.06 |
| tt_025C_1v80 | X | A0 | (A1&!S) | positive | 2 | 202.5 | 224.9 | 43.85 | 52.00 |
| tt_025C_1v80 | X | A0 | (A1&!S) | positive | 10 | 215.3 | 235.1 | 44.08 | 52.75 |
| tt_025C_1v80 | X | A0 | (A1&!S) | positive | 40 | 258.1 | 261.4 | 45.76 | 54.06 |
| tt_025C_1v80 | X | A1 | (!A0&S) | positive | 2 | 177.7 | 164.3 | 39.75 | 49.52 |
| tt_025C_1v80 | X | A1 | (!A0&S) | positive | 10 | 190.4 | 174.5 | 40.35 | 50.34 |
| tt_025C_1v80 | X | A1 | (!A0&S) | positive | 40 | 233.2 | 200.8 | 41.92 | 51.65 |
| tt_025C_1v80 | X | A1 | (A0&S) | positive | 2 | 184.5 | 197.5 | 39.75 | 49.52 |
| tt_025C_1v80 | X | A1 | (A0&S) | positive | 10 | 197.2 | 207.7 | 40.35 | 50.34 |
| tt_025C_1v80 | X | A1 | (A0&S) | positive | 40 | 240.0 | 234.0 | 41.92 | 51.65 |
| tt_025C_1v80 | X | S | (!A0&A1) | positive | 2 | 178.7 | 181.0 | 39.53 | 58.92 |
| tt_025C_1v80 | X | S | (!A0&A1) | positive | 10 | 191.5 | 191.2 | 40.10 | 59.78 |
| tt_025C_1v80 | X | S | (!A0&A1) | positive | 40 | 234.3 | 217.4 | 41.75 | 61.09 |
| tt_025C_1v80 | X | S | (A0&!A1) | negative | 2 | 247.0 | 252.6 | 62.24 | 46.98 |
| tt_025C_1v80 | X | S | (A0&!A1) | negative | 10 | 259.7 | 262.9 | 62.69 | 46.15 |
| tt_025C_1v80 | X | S | (A0&!A1) | negative | 40 | 302.5 | 289.2 | 63.92 | 49.41 |
| ss_100C_1v60 | X | A0 | (!A1&!S) | positive | 2 | 324.0 | 280.4 | 35.44 | 41.30 |
| ss_100C_1v60 | X | A0 | (!A1&!S) | positive | 10 | 341.4 | 294.7 | 35.92 | 42.08 |
| ss_100C_1v60 | X | A0 | (!A1&!S) | positive | 40 | 396.7 | 332.9 | 36.91 | 43.22 |
| ss_100C_1v60 | X | A1 | (!A0&S) | positive | 2 | 275.2 | 237.6 | 32.17 | 39.34 |
| ss_100C_1v60 | X | A1 | (!A0&S) | positive | 10 | 292.5 | 251.9 | 32.65 | 40.10 |
| ss_100C_1v60 | X | A1 | (!A0&S) | positive | 40 | 347.9 | 290.1 | 33.38 | 41.29 |
| ss_100C_1v60 | X | S | (!A0&A1) | positive | 2 | 279.6 | 263.8 | 32.24 | 46.87 |
| ss_100C_1v60 | X | S | (!A0&A1) | positive | 10 | 296.9 | 278.1 | 32.71 | 47.67 |
| ss_100C_1v60 | X | S | (!A0&A1) | positive | 40 | 352.2 | 316.3 | 33.39 | 48.90 |
| ff_n40C_1v95 | X | A0 | (!A1&!S) | positive | 2 | 144.8 | 147.6 | 50.21 | 60.95 |
| ff_n40C_1v95 | X | A0 | (!A1&!S) | positive | 10 | 155.8 | 155.8 | 50.56 | 61.43 |
| ff_n40C_1v95 | X | A0 | (!A1&!S) | positive | 40 | 194.4 | 176.1 | 51.74 | 62.75 |
| ff_n40C_1v95 | X | A1 | (!A0&S) | positive | 2 | 128.6 | 126.3 | 46.14 | 58.20 |
| ff_n40C_1v95 | X | A1 | (!A0&S) | positive | 10 | 139.6 | 134.6 | 46.56 | 58.70 |
| ff_n40C_1v95 | X | A1 | (!A0&S) | positive | 40 | 178.2 | 154.9 | 47.94 | 60.00 |
| ff_n40C_1v95 | X | S | (!A0&A1) | positive | 2 | 127.8 | 137.3 | 45.74 | 69.25 |
| ff_n40C_1v95 | X | S | (!A0&A1) | positive | 10 | 138.8 | 145.6 | 46.28 | 69.72 |
| ff_n40C_1v95 | X | S | (!A0&A1) | positive | 40 | 177.4 | 165.9 | 47.14 | 71.06 |
| tt_100C_1v80 | X | A0 | (!A1&!S) | positive | 2 | 214.9 | 190.1 | 46.56 | 55.72 |
| tt_100C_1v80 | X | A0 | (!A1&!S) | positive | 10 | 227.4 | 200.8 | 46.81 | 56.06 |
| tt_100C_1v80 | X | A0 | (!A1&!S) | positive | 40 | 267.4 | 229.4 | 47.80 | 57.16 |
| tt_100C_1v80 | X | A1 | (!A0&S) | positive | 2 | 182.1 | 161.0 | 42.15 | 53.02 |
| tt_100C_1v80 | X | A1 | (!A0&S) | positive | 10 | 194.6 | 171.7 | 42.43 | 53.35 |
| tt_100C_1v80 | X | A1 | (!A0&S) | positive | 40 | 234.6 | 200.2 | 43.43 | 54.43 |
| tt_100C_1v80 | X | S | (!A0&A1) | positive | 2 | 183.6 | 175.7 | 42.19 | 62.79 |
| tt_100C_1v80 | X | S | (!A0&A1) | positive | 10 | 196.1 | 186.4 | 42.47 | 63.11 |
| tt_100C_1v80 | X | S | (!A0&A1) | positive | 40 | 236.1 | 214.9 | 43.48 | 64.21 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 2.2562 |
| ss_100C_1v60 | 12.1100 |
| ff_n40C_1v95 | 0.7007 |
| tt_100C_1v80 | 85.5231 |

## Devices (schematic netlist)

```
.subckt urow272__mux2_4 A0 A1 S VGND VNB VPB VPWR X
XMN0 n0 SB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN1 Z A0 n0 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN2 Z A1 n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN3 n1 S VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMP0 VPWR SB pm VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.755 nf=1 m=1
XMP1 pm A0 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.755 nf=1 m=1
XMP2 Z A1 pm VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.755 nf=1 m=1
XMP3 pm S Z VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.755 nf=1 m=1
XMNI SB S VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMPI VPWR S SB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.755 nf=1 m=1
XMNO1 o1 Z VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMPO1 VPWR Z o1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.7 nf=1 m=1
XMNO2 o2 o1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.3 nf=1 m=1
XMPO2 VPWR o1 o2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
XMNO3 X o2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.6 nf=1 m=1
XMPO3 VPWR o2 X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
