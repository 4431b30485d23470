# urow272__mux2_2

![layout](img/mux2_2.svg) ![symbol](img/mux2_2.sym.svg)

Size 5.52 x 2.72 um (12 sites of urow272_site), area 15.0144 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A0 | input | signal | 2.49 |
| A1 | input | signal | 2.54 |
| S | input | signal | 4.41 |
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
| tt_025C_1v80 | X | A0 | (!A1&!S) | positive | 2 | 126.3 | 130.3 | 12.78 | 21.77 |
| tt_025C_1v80 | X | A0 | (!A1&!S) | positive | 10 | 164.5 | 155.1 | 12.93 | 21.73 |
| tt_025C_1v80 | X | A0 | (!A1&!S) | positive | 40 | 284.1 | 214.9 | 12.81 | 22.04 |
| tt_025C_1v80 | X | A0 | (A1&!S) | positive | 2 | 123.1 | 164.4 | 12.78 | 21.77 |
| tt_025C_1v80 | X | A0 | (A1&!S) | positive | 10 | 162.9 | 192.2 | 12.93 | 21.73 |
| tt_025C_1v80 | X | A0 | (A1&!S) | positive | 40 | 283.7 | 255.9 | 12.81 | 22.04 |
| tt_025C_1v80 | X | A1 | (!A0&S) | positive | 2 | 101.2 | 103.1 | 9.06 | 19.30 |
| tt_025C_1v80 | X | A1 | (!A0&S) | positive | 10 | 138.6 | 126.6 | 9.32 | 19.30 |
| tt_025C_1v80 | X | A1 | (!A0&S) | positive | 40 | 257.1 | 182.5 | 9.43 | 19.60 |
| tt_025C_1v80 | X | A1 | (A0&S) | positive | 2 | 106.2 | 137.4 | 9.06 | 19.30 |
| tt_025C_1v80 | X | A1 | (A0&S) | positive | 10 | 144.9 | 165.1 | 9.32 | 19.30 |
| tt_025C_1v80 | X | A1 | (A0&S) | positive | 40 | 264.4 | 228.6 | 9.43 | 19.60 |
| tt_025C_1v80 | X | S | (!A0&A1) | positive | 2 | 102.2 | 119.9 | 8.53 | 29.02 |
| tt_025C_1v80 | X | S | (!A0&A1) | positive | 10 | 139.6 | 147.7 | 9.32 | 28.84 |
| tt_025C_1v80 | X | S | (!A0&A1) | positive | 40 | 258.2 | 211.1 | 8.86 | 29.08 |
| tt_025C_1v80 | X | S | (A0&!A1) | negative | 2 | 169.5 | 191.9 | 31.23 | 16.19 |
| tt_025C_1v80 | X | S | (A0&!A1) | negative | 10 | 207.6 | 219.6 | 31.29 | 16.68 |
| tt_025C_1v80 | X | S | (A0&!A1) | negative | 40 | 327.1 | 283.3 | 31.70 | 15.71 |
| ss_100C_1v60 | X | A0 | (!A1&!S) | positive | 2 | 209.7 | 187.3 | 11.18 | 16.99 |
| ss_100C_1v60 | X | A0 | (!A1&!S) | positive | 10 | 265.7 | 223.4 | 11.57 | 17.21 |
| ss_100C_1v60 | X | A0 | (!A1&!S) | positive | 40 | 428.9 | 310.7 | 11.36 | 17.55 |
| ss_100C_1v60 | X | A1 | (!A0&S) | positive | 2 | 162.9 | 148.2 | 7.68 | 14.99 |
| ss_100C_1v60 | X | A1 | (!A0&S) | positive | 10 | 217.1 | 181.7 | 8.08 | 15.24 |
| ss_100C_1v60 | X | A1 | (!A0&S) | positive | 40 | 378.1 | 263.0 | 8.24 | 15.58 |
| ss_100C_1v60 | X | S | (!A0&A1) | positive | 2 | 167.2 | 176.3 | 8.02 | 22.69 |
| ss_100C_1v60 | X | S | (!A0&A1) | positive | 10 | 221.3 | 215.3 | 8.58 | 22.87 |
| ss_100C_1v60 | X | S | (!A0&A1) | positive | 40 | 382.4 | 306.8 | 8.45 | 23.18 |
| ff_n40C_1v95 | X | A0 | (!A1&!S) | positive | 2 | 87.3 | 98.9 | 14.34 | 26.24 |
| ff_n40C_1v95 | X | A0 | (!A1&!S) | positive | 10 | 116.1 | 117.4 | 14.63 | 25.59 |
| ff_n40C_1v95 | X | A0 | (!A1&!S) | positive | 40 | 210.4 | 162.3 | 14.42 | 25.67 |
| ff_n40C_1v95 | X | A1 | (!A0&S) | positive | 2 | 71.5 | 78.3 | 10.30 | 23.41 |
| ff_n40C_1v95 | X | A1 | (!A0&S) | positive | 10 | 99.8 | 96.2 | 10.86 | 22.83 |
| ff_n40C_1v95 | X | A1 | (!A0&S) | positive | 40 | 193.7 | 138.3 | 10.69 | 22.94 |
| ff_n40C_1v95 | X | S | (!A0&A1) | positive | 2 | 70.6 | 88.8 | 9.71 | 34.90 |
| ff_n40C_1v95 | X | S | (!A0&A1) | positive | 10 | 98.9 | 109.9 | 10.92 | 34.07 |
| ff_n40C_1v95 | X | S | (!A0&A1) | positive | 40 | 192.9 | 158.1 | 9.91 | 34.01 |
| tt_100C_1v80 | X | A0 | (!A1&!S) | positive | 2 | 137.7 | 124.7 | 14.71 | 24.15 |
| tt_100C_1v80 | X | A0 | (!A1&!S) | positive | 10 | 175.6 | 150.6 | 14.39 | 23.52 |
| tt_100C_1v80 | X | A0 | (!A1&!S) | positive | 40 | 288.4 | 214.6 | 14.48 | 23.40 |
| tt_100C_1v80 | X | A1 | (!A0&S) | positive | 2 | 106.1 | 98.1 | 9.95 | 21.34 |
| tt_100C_1v80 | X | A1 | (!A0&S) | positive | 10 | 142.8 | 122.2 | 9.94 | 20.76 |
| tt_100C_1v80 | X | A1 | (!A0&S) | positive | 40 | 254.3 | 182.1 | 10.36 | 20.68 |
| tt_100C_1v80 | X | S | (!A0&A1) | positive | 2 | 107.5 | 112.6 | 9.88 | 31.51 |
| tt_100C_1v80 | X | S | (!A0&A1) | positive | 10 | 144.3 | 140.8 | 9.93 | 30.76 |
| tt_100C_1v80 | X | S | (!A0&A1) | positive | 40 | 255.8 | 208.2 | 10.41 | 30.48 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.7781 |
| ss_100C_1v60 | 4.3731 |
| ff_n40C_1v95 | 0.2846 |
| tt_100C_1v80 | 28.4579 |

## Devices (schematic netlist)

```
.subckt urow272__mux2_2 A0 A1 S VGND VNB VPB VPWR X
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
XMNO X Z VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.3 nf=1 m=1
XMPO VPWR Z X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.4 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
