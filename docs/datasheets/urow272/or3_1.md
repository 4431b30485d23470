# urow272__or3_1

![layout](img/or3_1.svg) ![symbol](img/or3_1.sym.svg)

Size 3.22 x 2.72 um (7 sites of urow272_site), area 8.7584 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 3.17 |
| B | input | signal | 3.15 |
| C | input | signal | 3.16 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| X | output | signal |  |

## Function

- X = (A) | (B) | (C)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | X | A | - | positive | 2 | 68.0 | 178.0 | 7.06 | 21.93 |
| tt_025C_1v80 | X | A | - | positive | 10 | 114.5 | 221.0 | 7.91 | 21.92 |
| tt_025C_1v80 | X | A | - | positive | 40 | 281.1 | 323.3 | 8.26 | 22.32 |
| tt_025C_1v80 | X | B | - | positive | 2 | 66.1 | 166.9 | 6.07 | 19.95 |
| tt_025C_1v80 | X | B | - | positive | 10 | 111.7 | 209.8 | 6.87 | 19.95 |
| tt_025C_1v80 | X | B | - | positive | 40 | 277.9 | 312.2 | 7.15 | 20.34 |
| tt_025C_1v80 | X | C | - | positive | 2 | 61.2 | 139.0 | 4.21 | 17.90 |
| tt_025C_1v80 | X | C | - | positive | 10 | 106.7 | 181.9 | 5.03 | 17.90 |
| tt_025C_1v80 | X | C | - | positive | 40 | 272.7 | 284.3 | 5.24 | 18.26 |
| ss_100C_1v60 | X | A | - | positive | 2 | 97.8 | 261.9 | 6.68 | 17.89 |
| ss_100C_1v60 | X | A | - | positive | 10 | 158.1 | 324.3 | 6.97 | 18.05 |
| ss_100C_1v60 | X | A | - | positive | 40 | 371.7 | 475.4 | 7.18 | 18.31 |
| ss_100C_1v60 | X | B | - | positive | 2 | 94.4 | 246.4 | 5.71 | 16.24 |
| ss_100C_1v60 | X | B | - | positive | 10 | 153.4 | 308.8 | 6.00 | 16.40 |
| ss_100C_1v60 | X | B | - | positive | 40 | 365.8 | 459.8 | 6.16 | 16.66 |
| ss_100C_1v60 | X | C | - | positive | 2 | 86.7 | 207.9 | 4.07 | 14.56 |
| ss_100C_1v60 | X | C | - | positive | 10 | 145.2 | 270.2 | 4.39 | 14.71 |
| ss_100C_1v60 | X | C | - | positive | 40 | 357.3 | 421.2 | 4.48 | 14.97 |
| ff_n40C_1v95 | X | A | - | positive | 2 | 52.6 | 135.9 | 7.86 | 25.31 |
| ff_n40C_1v95 | X | A | - | positive | 10 | 94.4 | 168.4 | 8.17 | 24.72 |
| ff_n40C_1v95 | X | A | - | positive | 40 | 246.3 | 245.0 | 8.33 | 25.24 |
| ff_n40C_1v95 | X | B | - | positive | 2 | 51.3 | 126.9 | 6.85 | 23.07 |
| ff_n40C_1v95 | X | B | - | positive | 10 | 92.7 | 159.3 | 7.19 | 22.54 |
| ff_n40C_1v95 | X | B | - | positive | 40 | 244.4 | 235.9 | 7.27 | 23.06 |
| ff_n40C_1v95 | X | C | - | positive | 2 | 47.7 | 104.8 | 4.86 | 20.81 |
| ff_n40C_1v95 | X | C | - | positive | 10 | 89.0 | 137.2 | 5.25 | 20.35 |
| ff_n40C_1v95 | X | C | - | positive | 40 | 240.6 | 213.8 | 5.26 | 20.80 |
| tt_100C_1v80 | X | A | - | positive | 2 | 70.3 | 171.7 | 8.38 | 23.64 |
| tt_100C_1v80 | X | A | - | positive | 10 | 114.0 | 216.3 | 8.57 | 23.69 |
| tt_100C_1v80 | X | A | - | positive | 40 | 268.8 | 327.1 | 8.78 | 24.17 |
| tt_100C_1v80 | X | B | - | positive | 2 | 68.1 | 160.0 | 7.07 | 21.45 |
| tt_100C_1v80 | X | B | - | positive | 10 | 110.8 | 204.6 | 7.25 | 21.37 |
| tt_100C_1v80 | X | B | - | positive | 40 | 265.0 | 315.4 | 7.06 | 21.74 |
| tt_100C_1v80 | X | C | - | positive | 2 | 62.2 | 132.9 | 5.04 | 19.11 |
| tt_100C_1v80 | X | C | - | positive | 10 | 104.7 | 177.5 | 5.26 | 19.09 |
| tt_100C_1v80 | X | C | - | positive | 40 | 258.7 | 288.2 | 4.96 | 19.50 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.2630 |
| ss_100C_1v60 | 1.3102 |
| ff_n40C_1v95 | 0.1317 |
| tt_100C_1v80 | 8.6523 |

## Devices (schematic netlist)

```
.subckt urow272__or3_1 A B C VGND VNB VPB VPWR X
XMN0_0 nx A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_1 nx B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_2 nx C VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMP0_0 s0n1 C nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_1 s0n2 B s0n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_2 VPWR A s0n2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMN1 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMP1 VPWR nx X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
