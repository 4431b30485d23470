# urow272__or4_1

![layout](img/or4_1.svg) ![symbol](img/or4_1.sym.svg)

Size 3.68 x 2.72 um (8 sites of urow272_site), area 10.0096 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 2.76 |
| B | input | signal | 2.73 |
| C | input | signal | 2.74 |
| D | input | signal | 2.75 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| X | output | signal |  |

## Function

- X = (A) | (B) | (C) | (D)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | X | A | - | positive | 2 | 89.8 | 237.5 | 9.58 | 23.72 |
| tt_025C_1v80 | X | A | - | positive | 10 | 138.8 | 286.5 | 9.85 | 23.66 |
| tt_025C_1v80 | X | A | - | positive | 40 | 307.3 | 400.3 | 10.24 | 23.79 |
| tt_025C_1v80 | X | B | - | positive | 2 | 88.8 | 226.9 | 8.66 | 21.77 |
| tt_025C_1v80 | X | B | - | positive | 10 | 136.3 | 275.8 | 8.94 | 21.71 |
| tt_025C_1v80 | X | B | - | positive | 40 | 303.4 | 389.6 | 9.28 | 21.87 |
| tt_025C_1v80 | X | C | - | positive | 2 | 84.2 | 202.3 | 6.72 | 19.90 |
| tt_025C_1v80 | X | C | - | positive | 10 | 130.7 | 251.2 | 7.04 | 19.84 |
| tt_025C_1v80 | X | C | - | positive | 40 | 297.0 | 364.9 | 7.35 | 19.99 |
| tt_025C_1v80 | X | D | - | positive | 2 | 76.0 | 158.8 | 4.75 | 17.88 |
| tt_025C_1v80 | X | D | - | positive | 10 | 122.2 | 207.8 | 5.13 | 17.84 |
| tt_025C_1v80 | X | D | - | positive | 40 | 288.3 | 321.4 | 5.40 | 17.98 |
| ss_100C_1v60 | X | A | - | positive | 2 | 138.9 | 351.3 | 8.38 | 19.14 |
| ss_100C_1v60 | X | A | - | positive | 10 | 204.5 | 423.2 | 8.58 | 19.26 |
| ss_100C_1v60 | X | A | - | positive | 40 | 421.9 | 590.6 | 8.84 | 19.48 |
| ss_100C_1v60 | X | B | - | positive | 2 | 136.0 | 336.7 | 7.52 | 17.55 |
| ss_100C_1v60 | X | B | - | positive | 10 | 199.3 | 408.6 | 7.73 | 17.67 |
| ss_100C_1v60 | X | B | - | positive | 40 | 413.9 | 576.1 | 7.96 | 17.72 |
| ss_100C_1v60 | X | C | - | positive | 2 | 127.3 | 302.3 | 5.85 | 16.00 |
| ss_100C_1v60 | X | C | - | positive | 10 | 188.7 | 374.2 | 6.08 | 16.12 |
| ss_100C_1v60 | X | C | - | positive | 40 | 401.7 | 541.6 | 6.28 | 16.17 |
| ss_100C_1v60 | X | D | - | positive | 2 | 113.2 | 241.3 | 4.16 | 14.36 |
| ss_100C_1v60 | X | D | - | positive | 10 | 173.9 | 313.3 | 4.44 | 14.49 |
| ss_100C_1v60 | X | D | - | positive | 40 | 386.3 | 480.6 | 4.59 | 14.52 |
| ff_n40C_1v95 | X | A | - | positive | 2 | 66.7 | 179.6 | 10.14 | 27.65 |
| ff_n40C_1v95 | X | A | - | positive | 10 | 109.8 | 216.1 | 10.43 | 26.96 |
| ff_n40C_1v95 | X | A | - | positive | 40 | 262.6 | 301.1 | 10.94 | 27.10 |
| ff_n40C_1v95 | X | B | - | positive | 2 | 66.3 | 170.9 | 9.23 | 25.48 |
| ff_n40C_1v95 | X | B | - | positive | 10 | 108.5 | 207.4 | 9.54 | 24.78 |
| ff_n40C_1v95 | X | B | - | positive | 40 | 260.5 | 292.4 | 9.98 | 24.92 |
| ff_n40C_1v95 | X | C | - | positive | 2 | 63.6 | 151.5 | 7.14 | 23.38 |
| ff_n40C_1v95 | X | C | - | positive | 10 | 105.1 | 188.0 | 7.50 | 22.68 |
| ff_n40C_1v95 | X | C | - | positive | 40 | 256.8 | 272.9 | 7.91 | 22.83 |
| ff_n40C_1v95 | X | D | - | positive | 2 | 58.1 | 117.6 | 5.02 | 21.10 |
| ff_n40C_1v95 | X | D | - | positive | 10 | 99.5 | 154.1 | 5.45 | 20.44 |
| ff_n40C_1v95 | X | D | - | positive | 40 | 251.1 | 238.9 | 5.83 | 20.58 |
| tt_100C_1v80 | X | A | - | positive | 2 | 94.7 | 230.1 | 10.73 | 26.58 |
| tt_100C_1v80 | X | A | - | positive | 10 | 141.8 | 280.7 | 10.86 | 25.77 |
| tt_100C_1v80 | X | A | - | positive | 40 | 299.1 | 402.7 | 11.21 | 25.60 |
| tt_100C_1v80 | X | B | - | positive | 2 | 93.4 | 218.9 | 9.53 | 24.33 |
| tt_100C_1v80 | X | B | - | positive | 10 | 138.9 | 269.5 | 9.69 | 23.52 |
| tt_100C_1v80 | X | B | - | positive | 40 | 294.4 | 391.5 | 9.99 | 23.36 |
| tt_100C_1v80 | X | C | - | positive | 2 | 87.9 | 193.6 | 7.29 | 22.17 |
| tt_100C_1v80 | X | C | - | positive | 10 | 132.0 | 244.2 | 7.51 | 21.36 |
| tt_100C_1v80 | X | C | - | positive | 40 | 286.5 | 366.2 | 7.80 | 21.20 |
| tt_100C_1v80 | X | D | - | positive | 2 | 77.9 | 150.6 | 5.11 | 19.88 |
| tt_100C_1v80 | X | D | - | positive | 10 | 121.7 | 201.3 | 5.43 | 19.10 |
| tt_100C_1v80 | X | D | - | positive | 40 | 275.7 | 323.2 | 5.68 | 18.92 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.2012 |
| ss_100C_1v60 | 0.8727 |
| ff_n40C_1v95 | 0.1333 |
| tt_100C_1v80 | 5.3841 |

## Devices (schematic netlist)

```
.subckt urow272__or4_1 A B C D VGND VNB VPB VPWR X
XMN0_0 nx A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN0_1 nx B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN0_2 nx C VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN0_3 nx D VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMP0_0 s0n1 D nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_1 s0n2 C s0n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_2 s0n3 B s0n2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_3 VPWR A s0n3 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMN1 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMP1 VPWR nx X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
