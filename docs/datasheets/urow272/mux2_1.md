# urow272__mux2_1

![layout](img/mux2_1.svg) ![symbol](img/mux2_1.sym.svg)

Size 5.06 x 2.72 um (11 sites of urow272_site), area 13.7632 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A0 | input | signal | 2.57 |
| A1 | input | signal | 2.61 |
| S | input | signal | 4.60 |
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
| tt_025C_1v80 | X | A0 | (!A1&!S) | positive | 2 | 115.6 | 123.1 | 9.50 | 17.43 |
| tt_025C_1v80 | X | A0 | (!A1&!S) | positive | 10 | 165.4 | 159.3 | 9.76 | 17.74 |
| tt_025C_1v80 | X | A0 | (!A1&!S) | positive | 40 | 333.0 | 252.7 | 10.20 | 17.77 |
| tt_025C_1v80 | X | A0 | (A1&!S) | positive | 2 | 112.7 | 153.9 | 9.50 | 17.43 |
| tt_025C_1v80 | X | A0 | (A1&!S) | positive | 10 | 164.4 | 192.5 | 9.76 | 17.74 |
| tt_025C_1v80 | X | A0 | (A1&!S) | positive | 40 | 332.6 | 287.8 | 10.20 | 17.77 |
| tt_025C_1v80 | X | A1 | (!A0&S) | positive | 2 | 90.9 | 96.0 | 5.65 | 14.99 |
| tt_025C_1v80 | X | A1 | (!A0&S) | positive | 10 | 139.5 | 129.2 | 6.04 | 15.30 |
| tt_025C_1v80 | X | A1 | (!A0&S) | positive | 40 | 305.9 | 218.1 | 6.41 | 15.33 |
| tt_025C_1v80 | X | A1 | (A0&S) | positive | 2 | 96.2 | 126.6 | 5.65 | 14.99 |
| tt_025C_1v80 | X | A1 | (A0&S) | positive | 10 | 146.3 | 165.1 | 6.04 | 15.30 |
| tt_025C_1v80 | X | A1 | (A0&S) | positive | 40 | 313.2 | 260.3 | 6.41 | 15.33 |
| tt_025C_1v80 | X | S | (!A0&A1) | positive | 2 | 91.8 | 110.0 | 5.41 | 24.49 |
| tt_025C_1v80 | X | S | (!A0&A1) | positive | 10 | 140.5 | 148.2 | 5.89 | 24.82 |
| tt_025C_1v80 | X | S | (!A0&A1) | positive | 40 | 307.0 | 243.3 | 6.33 | 24.67 |
| tt_025C_1v80 | X | S | (A0&!A1) | negative | 2 | 159.1 | 181.7 | 28.04 | 11.85 |
| tt_025C_1v80 | X | S | (A0&!A1) | negative | 10 | 208.8 | 220.1 | 28.28 | 12.24 |
| tt_025C_1v80 | X | S | (A0&!A1) | negative | 40 | 376.4 | 315.5 | 28.22 | 12.60 |
| ss_100C_1v60 | X | A0 | (!A1&!S) | positive | 2 | 190.0 | 177.6 | 8.25 | 13.98 |
| ss_100C_1v60 | X | A0 | (!A1&!S) | positive | 10 | 258.3 | 230.4 | 8.40 | 14.27 |
| ss_100C_1v60 | X | A0 | (!A1&!S) | positive | 40 | 475.0 | 369.1 | 8.76 | 14.34 |
| ss_100C_1v60 | X | A1 | (!A0&S) | positive | 2 | 143.6 | 137.9 | 4.89 | 12.01 |
| ss_100C_1v60 | X | A1 | (!A0&S) | positive | 10 | 209.7 | 186.0 | 5.15 | 12.30 |
| ss_100C_1v60 | X | A1 | (!A0&S) | positive | 40 | 423.6 | 318.5 | 5.45 | 12.38 |
| ss_100C_1v60 | X | S | (!A0&A1) | positive | 2 | 147.8 | 160.8 | 4.94 | 19.62 |
| ss_100C_1v60 | X | S | (!A0&A1) | positive | 10 | 214.0 | 215.7 | 5.21 | 19.92 |
| ss_100C_1v60 | X | S | (!A0&A1) | positive | 40 | 428.0 | 356.5 | 5.64 | 19.86 |
| ff_n40C_1v95 | X | A0 | (!A1&!S) | positive | 2 | 82.4 | 93.1 | 10.03 | 20.22 |
| ff_n40C_1v95 | X | A0 | (!A1&!S) | positive | 10 | 125.5 | 120.1 | 10.55 | 20.37 |
| ff_n40C_1v95 | X | A0 | (!A1&!S) | positive | 40 | 277.6 | 189.4 | 11.03 | 20.59 |
| ff_n40C_1v95 | X | A1 | (!A0&S) | positive | 2 | 66.8 | 72.9 | 5.85 | 17.48 |
| ff_n40C_1v95 | X | A1 | (!A0&S) | positive | 10 | 109.4 | 98.0 | 6.55 | 17.65 |
| ff_n40C_1v95 | X | A1 | (!A0&S) | positive | 40 | 260.9 | 163.8 | 6.99 | 17.86 |
| ff_n40C_1v95 | X | S | (!A0&A1) | positive | 2 | 65.9 | 81.7 | 5.06 | 28.60 |
| ff_n40C_1v95 | X | S | (!A0&A1) | positive | 10 | 108.6 | 110.8 | 6.16 | 28.69 |
| ff_n40C_1v95 | X | S | (!A0&A1) | positive | 40 | 260.2 | 181.5 | 6.66 | 28.88 |
| tt_100C_1v80 | X | A0 | (!A1&!S) | positive | 2 | 125.5 | 119.6 | 10.75 | 18.80 |
| tt_100C_1v80 | X | A0 | (!A1&!S) | positive | 10 | 174.2 | 158.1 | 10.72 | 18.89 |
| tt_100C_1v80 | X | A0 | (!A1&!S) | positive | 40 | 330.8 | 260.2 | 10.95 | 18.97 |
| tt_100C_1v80 | X | A1 | (!A0&S) | positive | 2 | 94.5 | 92.5 | 6.19 | 16.06 |
| tt_100C_1v80 | X | A1 | (!A0&S) | positive | 10 | 141.6 | 127.8 | 6.40 | 16.19 |
| tt_100C_1v80 | X | A1 | (!A0&S) | positive | 40 | 296.6 | 225.3 | 6.67 | 16.28 |
| tt_100C_1v80 | X | S | (!A0&A1) | positive | 2 | 95.9 | 104.8 | 6.18 | 25.84 |
| tt_100C_1v80 | X | S | (!A0&A1) | positive | 10 | 143.1 | 144.9 | 6.45 | 25.98 |
| tt_100C_1v80 | X | S | (!A0&A1) | positive | 40 | 298.0 | 248.5 | 6.74 | 25.99 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.7559 |
| ss_100C_1v60 | 4.0687 |
| ff_n40C_1v95 | 0.2705 |
| tt_100C_1v80 | 27.5930 |

## Devices (schematic netlist)

```
.subckt urow272__mux2_1 A0 A1 S VGND VNB VPB VPWR X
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
XMNO X Z VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMPO VPWR Z X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
