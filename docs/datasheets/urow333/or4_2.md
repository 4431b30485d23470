# urow333__or4_2

![layout](img/or4_2.svg) ![symbol](img/or4_2.sym.svg)

Size 4.32 x 3.33 um (9 sites of urow333_site), area 14.3856 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 3.59 |
| B | input | signal | 3.52 |
| C | input | signal | 3.52 |
| D | input | signal | 3.58 |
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
| tt_025C_1v80 | X | A | - | positive | 2 | 81.7 | 274.9 | 18.84 | 42.48 |
| tt_025C_1v80 | X | A | - | positive | 10 | 103.4 | 301.2 | 19.14 | 40.24 |
| tt_025C_1v80 | X | A | - | positive | 40 | 173.0 | 364.0 | 19.98 | 38.91 |
| tt_025C_1v80 | X | B | - | positive | 2 | 81.0 | 264.1 | 17.68 | 40.02 |
| tt_025C_1v80 | X | B | - | positive | 10 | 102.1 | 290.5 | 17.99 | 37.79 |
| tt_025C_1v80 | X | B | - | positive | 40 | 170.6 | 353.2 | 18.86 | 36.45 |
| tt_025C_1v80 | X | C | - | positive | 2 | 77.6 | 240.2 | 15.20 | 37.69 |
| tt_025C_1v80 | X | C | - | positive | 10 | 98.1 | 266.6 | 15.59 | 35.47 |
| tt_025C_1v80 | X | C | - | positive | 40 | 165.9 | 329.2 | 16.53 | 34.15 |
| tt_025C_1v80 | X | D | - | positive | 2 | 71.0 | 195.9 | 12.53 | 35.21 |
| tt_025C_1v80 | X | D | - | positive | 10 | 91.3 | 222.3 | 13.04 | 33.00 |
| tt_025C_1v80 | X | D | - | positive | 40 | 158.9 | 284.9 | 14.08 | 31.67 |
| ss_100C_1v60 | X | A | - | positive | 2 | 120.2 | 401.6 | 15.94 | 32.31 |
| ss_100C_1v60 | X | A | - | positive | 10 | 150.4 | 439.5 | 16.22 | 31.41 |
| ss_100C_1v60 | X | A | - | positive | 40 | 241.7 | 528.5 | 16.90 | 31.22 |
| ss_100C_1v60 | X | B | - | positive | 2 | 118.7 | 386.9 | 14.87 | 30.26 |
| ss_100C_1v60 | X | B | - | positive | 10 | 147.8 | 424.8 | 15.17 | 29.38 |
| ss_100C_1v60 | X | B | - | positive | 40 | 237.1 | 513.9 | 15.86 | 29.19 |
| ss_100C_1v60 | X | C | - | positive | 2 | 112.9 | 353.6 | 12.75 | 28.35 |
| ss_100C_1v60 | X | C | - | positive | 10 | 141.0 | 391.6 | 13.10 | 27.46 |
| ss_100C_1v60 | X | C | - | positive | 40 | 229.0 | 480.5 | 13.84 | 27.28 |
| ss_100C_1v60 | X | D | - | positive | 2 | 102.3 | 291.4 | 10.44 | 26.34 |
| ss_100C_1v60 | X | D | - | positive | 10 | 130.1 | 329.4 | 10.90 | 25.46 |
| ss_100C_1v60 | X | D | - | positive | 40 | 217.6 | 418.3 | 11.71 | 25.28 |
| ff_n40C_1v95 | X | A | - | positive | 2 | 61.5 | 207.7 | 20.88 | 53.68 |
| ff_n40C_1v95 | X | A | - | positive | 10 | 79.5 | 227.7 | 21.06 | 49.51 |
| ff_n40C_1v95 | X | A | - | positive | 40 | 140.7 | 275.2 | 21.90 | 45.44 |
| ff_n40C_1v95 | X | B | - | positive | 2 | 61.1 | 199.1 | 19.72 | 50.93 |
| ff_n40C_1v95 | X | B | - | positive | 10 | 78.8 | 219.0 | 19.92 | 46.77 |
| ff_n40C_1v95 | X | B | - | positive | 40 | 139.2 | 266.5 | 20.80 | 42.70 |
| ff_n40C_1v95 | X | C | - | positive | 2 | 58.9 | 180.4 | 17.04 | 48.31 |
| ff_n40C_1v95 | X | C | - | positive | 10 | 76.2 | 200.3 | 17.31 | 44.17 |
| ff_n40C_1v95 | X | C | - | positive | 40 | 136.2 | 247.8 | 18.30 | 40.12 |
| ff_n40C_1v95 | X | D | - | positive | 2 | 54.4 | 146.0 | 14.18 | 45.51 |
| ff_n40C_1v95 | X | D | - | positive | 10 | 71.6 | 165.9 | 14.56 | 41.38 |
| ff_n40C_1v95 | X | D | - | positive | 40 | 131.6 | 213.4 | 15.68 | 37.34 |
| tt_100C_1v80 | X | A | - | positive | 2 | 86.5 | 264.9 | 21.03 | 51.02 |
| tt_100C_1v80 | X | A | - | positive | 10 | 108.3 | 291.0 | 21.00 | 47.75 |
| tt_100C_1v80 | X | A | - | positive | 40 | 174.8 | 355.4 | 21.52 | 43.86 |
| tt_100C_1v80 | X | B | - | positive | 2 | 85.7 | 253.6 | 19.48 | 48.19 |
| tt_100C_1v80 | X | B | - | positive | 10 | 106.8 | 279.7 | 19.49 | 44.95 |
| tt_100C_1v80 | X | B | - | positive | 40 | 171.9 | 344.1 | 20.06 | 41.05 |
| tt_100C_1v80 | X | C | - | positive | 2 | 81.6 | 228.9 | 16.55 | 45.51 |
| tt_100C_1v80 | X | C | - | positive | 10 | 102.0 | 255.0 | 16.69 | 42.27 |
| tt_100C_1v80 | X | C | - | positive | 40 | 166.2 | 319.4 | 17.39 | 38.37 |
| tt_100C_1v80 | X | D | - | positive | 2 | 73.6 | 184.6 | 13.46 | 42.67 |
| tt_100C_1v80 | X | D | - | positive | 10 | 93.7 | 210.8 | 13.79 | 39.44 |
| tt_100C_1v80 | X | D | - | positive | 40 | 157.6 | 275.2 | 14.67 | 35.57 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.2713 |
| ss_100C_1v60 | 1.1182 |
| ff_n40C_1v95 | 0.1719 |
| tt_100C_1v80 | 7.7674 |

## Devices (schematic netlist)

```
.subckt urow333__or4_2 A B C D VGND VNB VPB VPWR X
XMN0_0 nx A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN0_1 nx B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN0_2 nx C VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN0_3 nx D VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMP0_0 s0n1 D nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_1 s0n2 C s0n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_2 s0n3 B s0n2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_3 VPWR A s0n3 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMN1 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.95 nf=1 m=1
XMP1 VPWR nx X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
