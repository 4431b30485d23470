# urow272__or4_2

![layout](img/or4_2.svg) ![symbol](img/or4_2.sym.svg)

Size 4.14 x 2.72 um (9 sites of urow272_site), area 11.2608 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 2.76 |
| B | input | signal | 2.73 |
| C | input | signal | 2.74 |
| D | input | signal | 2.76 |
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
| tt_025C_1v80 | X | A | - | positive | 2 | 93.7 | 277.9 | 14.71 | 31.51 |
| tt_025C_1v80 | X | A | - | positive | 10 | 121.7 | 312.4 | 14.88 | 29.79 |
| tt_025C_1v80 | X | A | - | positive | 40 | 209.1 | 393.6 | 15.47 | 29.31 |
| tt_025C_1v80 | X | B | - | positive | 2 | 92.4 | 267.1 | 13.76 | 29.55 |
| tt_025C_1v80 | X | B | - | positive | 10 | 119.5 | 301.6 | 13.96 | 27.85 |
| tt_025C_1v80 | X | B | - | positive | 40 | 205.4 | 382.8 | 14.58 | 27.36 |
| tt_025C_1v80 | X | C | - | positive | 2 | 87.6 | 242.5 | 11.76 | 27.67 |
| tt_025C_1v80 | X | C | - | positive | 10 | 113.9 | 277.0 | 12.04 | 25.98 |
| tt_025C_1v80 | X | C | - | positive | 40 | 199.0 | 358.1 | 12.71 | 25.50 |
| tt_025C_1v80 | X | D | - | positive | 2 | 79.5 | 199.3 | 9.76 | 25.68 |
| tt_025C_1v80 | X | D | - | positive | 10 | 105.6 | 233.8 | 10.15 | 24.00 |
| tt_025C_1v80 | X | D | - | positive | 40 | 190.2 | 314.9 | 10.89 | 23.51 |
| ss_100C_1v60 | X | A | - | positive | 2 | 145.5 | 408.4 | 12.40 | 24.15 |
| ss_100C_1v60 | X | A | - | positive | 10 | 185.3 | 459.2 | 12.58 | 23.55 |
| ss_100C_1v60 | X | A | - | positive | 40 | 300.5 | 577.5 | 13.02 | 23.62 |
| ss_100C_1v60 | X | B | - | positive | 2 | 142.3 | 393.8 | 11.52 | 22.52 |
| ss_100C_1v60 | X | B | - | positive | 10 | 180.6 | 444.6 | 11.73 | 21.94 |
| ss_100C_1v60 | X | B | - | positive | 40 | 293.2 | 562.7 | 12.19 | 21.99 |
| ss_100C_1v60 | X | C | - | positive | 2 | 133.5 | 359.4 | 9.81 | 20.97 |
| ss_100C_1v60 | X | C | - | positive | 10 | 170.4 | 410.2 | 10.08 | 20.40 |
| ss_100C_1v60 | X | C | - | positive | 40 | 281.3 | 528.2 | 10.57 | 20.45 |
| ss_100C_1v60 | X | D | - | positive | 2 | 119.6 | 298.8 | 8.10 | 19.35 |
| ss_100C_1v60 | X | D | - | positive | 10 | 156.0 | 349.6 | 8.45 | 18.77 |
| ss_100C_1v60 | X | D | - | positive | 40 | 266.2 | 467.7 | 8.99 | 18.83 |
| ff_n40C_1v95 | X | A | - | positive | 2 | 68.8 | 211.3 | 16.32 | 39.52 |
| ff_n40C_1v95 | X | A | - | positive | 10 | 92.1 | 237.2 | 16.40 | 36.06 |
| ff_n40C_1v95 | X | A | - | positive | 40 | 170.1 | 298.3 | 17.04 | 33.93 |
| ff_n40C_1v95 | X | B | - | positive | 2 | 68.2 | 202.5 | 15.37 | 37.33 |
| ff_n40C_1v95 | X | B | - | positive | 10 | 91.0 | 228.4 | 15.48 | 33.87 |
| ff_n40C_1v95 | X | B | - | positive | 40 | 168.1 | 289.4 | 16.16 | 31.76 |
| ff_n40C_1v95 | X | C | - | positive | 2 | 65.3 | 183.1 | 13.21 | 35.21 |
| ff_n40C_1v95 | X | C | - | positive | 10 | 87.6 | 209.0 | 13.41 | 31.80 |
| ff_n40C_1v95 | X | C | - | positive | 40 | 164.2 | 270.0 | 14.16 | 29.68 |
| ff_n40C_1v95 | X | D | - | positive | 2 | 59.9 | 149.2 | 11.03 | 32.97 |
| ff_n40C_1v95 | X | D | - | positive | 10 | 82.1 | 175.0 | 11.34 | 29.55 |
| ff_n40C_1v95 | X | D | - | positive | 40 | 158.6 | 236.0 | 12.19 | 27.43 |
| tt_100C_1v80 | X | A | - | positive | 2 | 99.4 | 267.7 | 16.57 | 37.78 |
| tt_100C_1v80 | X | A | - | positive | 10 | 127.4 | 302.1 | 16.40 | 35.05 |
| tt_100C_1v80 | X | A | - | positive | 40 | 210.3 | 386.2 | 16.65 | 32.71 |
| tt_100C_1v80 | X | B | - | positive | 2 | 97.8 | 256.5 | 15.26 | 35.53 |
| tt_100C_1v80 | X | B | - | positive | 10 | 124.8 | 290.8 | 15.15 | 32.82 |
| tt_100C_1v80 | X | B | - | positive | 40 | 205.9 | 374.9 | 15.48 | 30.47 |
| tt_100C_1v80 | X | C | - | positive | 2 | 92.0 | 231.2 | 12.86 | 33.37 |
| tt_100C_1v80 | X | C | - | positive | 10 | 118.1 | 265.5 | 12.88 | 30.67 |
| tt_100C_1v80 | X | C | - | positive | 40 | 198.0 | 349.6 | 13.32 | 28.32 |
| tt_100C_1v80 | X | D | - | positive | 2 | 82.2 | 188.2 | 10.52 | 31.09 |
| tt_100C_1v80 | X | D | - | positive | 10 | 107.9 | 222.6 | 10.73 | 28.39 |
| tt_100C_1v80 | X | D | - | positive | 40 | 187.4 | 306.8 | 11.31 | 26.05 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.2578 |
| ss_100C_1v60 | 1.0846 |
| ff_n40C_1v95 | 0.1667 |
| tt_100C_1v80 | 6.8246 |

## Devices (schematic netlist)

```
.subckt urow272__or4_2 A B C D VGND VNB VPB VPWR X
XMN0_0 nx A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN0_1 nx B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN0_2 nx C VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN0_3 nx D VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMP0_0 s0n1 D nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_1 s0n2 C s0n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_2 s0n3 B s0n2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_3 VPWR A s0n3 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMN1 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.3 nf=1 m=1
XMP1 VPWR nx X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
