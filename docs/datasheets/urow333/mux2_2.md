# urow333__mux2_2

![layout](img/mux2_2.svg) ![symbol](img/mux2_2.sym.svg)

Size 5.28 x 3.33 um (11 sites of urow333_site), area 17.5824 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A0 | input | signal | 3.25 |
| A1 | input | signal | 3.35 |
| S | input | signal | 5.79 |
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
| tt_025C_1v80 | X | A0 | (!A1&!S) | positive | 2 | 108.6 | 130.0 | 16.21 | 29.77 |
| tt_025C_1v80 | X | A0 | (!A1&!S) | positive | 10 | 139.0 | 149.4 | 16.68 | 29.38 |
| tt_025C_1v80 | X | A0 | (!A1&!S) | positive | 40 | 235.8 | 195.1 | 17.17 | 29.60 |
| tt_025C_1v80 | X | A0 | (A1&!S) | positive | 2 | 107.4 | 168.5 | 16.21 | 29.77 |
| tt_025C_1v80 | X | A0 | (A1&!S) | positive | 10 | 139.3 | 190.9 | 16.68 | 29.38 |
| tt_025C_1v80 | X | A0 | (A1&!S) | positive | 40 | 237.3 | 241.3 | 17.17 | 29.60 |
| tt_025C_1v80 | X | A1 | (!A0&S) | positive | 2 | 89.8 | 103.1 | 11.50 | 26.64 |
| tt_025C_1v80 | X | A1 | (!A0&S) | positive | 10 | 119.6 | 121.6 | 12.35 | 26.30 |
| tt_025C_1v80 | X | A1 | (!A0&S) | positive | 40 | 215.8 | 164.5 | 12.95 | 26.54 |
| tt_025C_1v80 | X | A1 | (A0&S) | positive | 2 | 94.6 | 141.0 | 11.50 | 26.64 |
| tt_025C_1v80 | X | A1 | (A0&S) | positive | 10 | 125.6 | 163.2 | 12.35 | 26.30 |
| tt_025C_1v80 | X | A1 | (A0&S) | positive | 40 | 222.6 | 213.3 | 12.95 | 26.54 |
| tt_025C_1v80 | X | S | (!A0&A1) | positive | 2 | 91.7 | 124.3 | 11.05 | 39.75 |
| tt_025C_1v80 | X | S | (!A0&A1) | positive | 10 | 121.6 | 146.7 | 12.69 | 39.15 |
| tt_025C_1v80 | X | S | (!A0&A1) | positive | 40 | 217.8 | 196.9 | 13.01 | 39.21 |
| tt_025C_1v80 | X | S | (A0&!A1) | negative | 2 | 153.8 | 188.8 | 39.47 | 22.88 |
| tt_025C_1v80 | X | S | (A0&!A1) | negative | 10 | 184.2 | 211.0 | 39.65 | 23.72 |
| tt_025C_1v80 | X | S | (A0&!A1) | negative | 40 | 280.9 | 261.1 | 40.23 | 23.07 |
| ss_100C_1v60 | X | A0 | (!A1&!S) | positive | 2 | 170.6 | 183.6 | 13.78 | 23.05 |
| ss_100C_1v60 | X | A0 | (!A1&!S) | positive | 10 | 213.6 | 210.9 | 14.23 | 23.24 |
| ss_100C_1v60 | X | A0 | (!A1&!S) | positive | 40 | 342.3 | 275.4 | 14.52 | 23.62 |
| ss_100C_1v60 | X | A1 | (!A0&S) | positive | 2 | 137.5 | 145.9 | 9.75 | 20.50 |
| ss_100C_1v60 | X | A1 | (!A0&S) | positive | 10 | 179.3 | 171.5 | 10.41 | 20.73 |
| ss_100C_1v60 | X | A1 | (!A0&S) | positive | 40 | 306.5 | 231.5 | 10.80 | 21.10 |
| ss_100C_1v60 | X | S | (!A0&A1) | positive | 2 | 142.7 | 180.6 | 9.91 | 30.82 |
| ss_100C_1v60 | X | S | (!A0&A1) | positive | 10 | 184.5 | 211.0 | 10.43 | 31.00 |
| ss_100C_1v60 | X | S | (!A0&A1) | positive | 40 | 311.8 | 280.2 | 11.06 | 31.28 |
| ff_n40C_1v95 | X | A0 | (!A1&!S) | positive | 2 | 77.9 | 104.7 | 17.83 | 36.53 |
| ff_n40C_1v95 | X | A0 | (!A1&!S) | positive | 10 | 102.7 | 119.7 | 17.94 | 35.01 |
| ff_n40C_1v95 | X | A0 | (!A1&!S) | positive | 40 | 186.0 | 155.2 | 18.80 | 34.46 |
| ff_n40C_1v95 | X | A1 | (!A0&S) | positive | 2 | 65.8 | 82.6 | 12.99 | 33.02 |
| ff_n40C_1v95 | X | A1 | (!A0&S) | positive | 10 | 90.3 | 97.2 | 13.32 | 31.58 |
| ff_n40C_1v95 | X | A1 | (!A0&S) | positive | 40 | 173.3 | 131.0 | 14.27 | 31.10 |
| ff_n40C_1v95 | X | S | (!A0&A1) | positive | 2 | 66.0 | 96.6 | 12.44 | 48.68 |
| ff_n40C_1v95 | X | S | (!A0&A1) | positive | 10 | 90.5 | 114.2 | 12.86 | 46.83 |
| ff_n40C_1v95 | X | S | (!A0&A1) | positive | 40 | 173.6 | 154.1 | 14.03 | 45.87 |
| tt_100C_1v80 | X | A0 | (!A1&!S) | positive | 2 | 118.5 | 124.0 | 18.39 | 33.31 |
| tt_100C_1v80 | X | A0 | (!A1&!S) | positive | 10 | 148.8 | 143.9 | 18.28 | 32.22 |
| tt_100C_1v80 | X | A0 | (!A1&!S) | positive | 40 | 240.2 | 192.6 | 18.49 | 31.66 |
| tt_100C_1v80 | X | A1 | (!A0&S) | positive | 2 | 94.5 | 97.9 | 13.02 | 29.72 |
| tt_100C_1v80 | X | A1 | (!A0&S) | positive | 10 | 123.9 | 116.7 | 12.95 | 28.71 |
| tt_100C_1v80 | X | A1 | (!A0&S) | positive | 40 | 214.6 | 162.2 | 13.55 | 28.25 |
| tt_100C_1v80 | X | S | (!A0&A1) | positive | 2 | 96.9 | 116.2 | 13.12 | 43.63 |
| tt_100C_1v80 | X | S | (!A0&A1) | positive | 10 | 126.3 | 138.7 | 13.14 | 42.28 |
| tt_100C_1v80 | X | S | (!A0&A1) | positive | 40 | 217.1 | 191.4 | 13.83 | 41.49 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.1213 |
| ss_100C_1v60 | 5.8421 |
| ff_n40C_1v95 | 0.3749 |
| tt_100C_1v80 | 41.8873 |

## Devices (schematic netlist)

```
.subckt urow333__mux2_2 A0 A1 S VGND VNB VPB VPWR X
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
XMNO X Z VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.95 nf=1 m=1
XMPO VPWR Z X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.75 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
