# urow272__and4_2

![layout](img/and4_2.svg) ![symbol](img/and4_2.sym.svg)

Size 4.14 x 2.72 um (9 sites of urow272_site), area 11.2608 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 3.18 |
| B | input | signal | 3.16 |
| C | input | signal | 3.16 |
| D | input | signal | 3.16 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| X | output | signal |  |

## Function

- X = (A&B&C&D)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | X | A | - | positive | 2 | 118.4 | 83.4 | 12.85 | 20.65 |
| tt_025C_1v80 | X | A | - | positive | 10 | 153.0 | 103.2 | 13.07 | 21.40 |
| tt_025C_1v80 | X | A | - | positive | 40 | 246.9 | 152.8 | 14.44 | 22.00 |
| tt_025C_1v80 | X | B | - | positive | 2 | 127.3 | 90.3 | 13.16 | 23.46 |
| tt_025C_1v80 | X | B | - | positive | 10 | 162.0 | 110.5 | 13.43 | 24.13 |
| tt_025C_1v80 | X | B | - | positive | 40 | 255.8 | 160.7 | 14.42 | 24.73 |
| tt_025C_1v80 | X | C | - | positive | 2 | 132.9 | 96.1 | 13.42 | 26.16 |
| tt_025C_1v80 | X | C | - | positive | 10 | 167.6 | 116.9 | 13.52 | 26.75 |
| tt_025C_1v80 | X | C | - | positive | 40 | 261.4 | 167.7 | 14.70 | 27.35 |
| tt_025C_1v80 | X | D | - | positive | 2 | 135.9 | 101.1 | 13.14 | 28.86 |
| tt_025C_1v80 | X | D | - | positive | 10 | 170.5 | 122.5 | 13.43 | 29.39 |
| tt_025C_1v80 | X | D | - | positive | 40 | 264.4 | 174.0 | 14.45 | 29.99 |
| ss_100C_1v60 | X | A | - | positive | 2 | 193.6 | 115.3 | 11.24 | 16.19 |
| ss_100C_1v60 | X | A | - | positive | 10 | 245.1 | 143.3 | 11.73 | 17.22 |
| ss_100C_1v60 | X | A | - | positive | 40 | 374.5 | 216.0 | 10.22 | 17.59 |
| ss_100C_1v60 | X | B | - | positive | 2 | 211.5 | 124.7 | 11.60 | 18.51 |
| ss_100C_1v60 | X | B | - | positive | 10 | 263.1 | 153.0 | 11.06 | 18.93 |
| ss_100C_1v60 | X | B | - | positive | 40 | 392.5 | 226.4 | 12.98 | 19.83 |
| ss_100C_1v60 | X | C | - | positive | 2 | 222.7 | 132.4 | 11.45 | 20.60 |
| ss_100C_1v60 | X | C | - | positive | 10 | 274.3 | 161.2 | 10.58 | 21.06 |
| ss_100C_1v60 | X | C | - | positive | 40 | 403.7 | 235.2 | 13.95 | 21.92 |
| ss_100C_1v60 | X | D | - | positive | 2 | 228.5 | 138.7 | 10.96 | 22.73 |
| ss_100C_1v60 | X | D | - | positive | 10 | 280.1 | 168.1 | 11.47 | 23.14 |
| ss_100C_1v60 | X | D | - | positive | 40 | 409.5 | 243.0 | 12.81 | 23.96 |
| ff_n40C_1v95 | X | A | - | positive | 2 | 82.4 | 68.5 | 14.92 | 24.73 |
| ff_n40C_1v95 | X | A | - | positive | 10 | 109.8 | 84.2 | 14.64 | 24.87 |
| ff_n40C_1v95 | X | A | - | positive | 40 | 190.5 | 122.1 | 15.63 | 25.52 |
| ff_n40C_1v95 | X | B | - | positive | 2 | 87.2 | 74.0 | 15.19 | 28.02 |
| ff_n40C_1v95 | X | B | - | positive | 10 | 114.5 | 90.4 | 15.10 | 28.04 |
| ff_n40C_1v95 | X | B | - | positive | 40 | 195.2 | 129.0 | 16.05 | 28.65 |
| ff_n40C_1v95 | X | C | - | positive | 2 | 89.7 | 79.0 | 15.46 | 31.26 |
| ff_n40C_1v95 | X | C | - | positive | 10 | 117.0 | 95.9 | 15.09 | 31.12 |
| ff_n40C_1v95 | X | C | - | positive | 40 | 197.8 | 135.2 | 16.08 | 31.69 |
| ff_n40C_1v95 | X | D | - | positive | 2 | 91.0 | 83.4 | 15.34 | 34.54 |
| ff_n40C_1v95 | X | D | - | positive | 10 | 118.4 | 100.9 | 14.93 | 34.24 |
| ff_n40C_1v95 | X | D | - | positive | 40 | 199.1 | 141.0 | 16.02 | 34.75 |
| tt_100C_1v80 | X | A | - | positive | 2 | 127.6 | 80.4 | 15.38 | 22.36 |
| tt_100C_1v80 | X | A | - | positive | 10 | 161.9 | 100.9 | 15.46 | 22.98 |
| tt_100C_1v80 | X | A | - | positive | 40 | 253.8 | 154.8 | 15.02 | 23.75 |
| tt_100C_1v80 | X | B | - | positive | 2 | 138.4 | 86.8 | 16.33 | 25.32 |
| tt_100C_1v80 | X | B | - | positive | 10 | 172.7 | 107.8 | 19.51 | 25.97 |
| tt_100C_1v80 | X | B | - | positive | 40 | 264.7 | 162.2 | 18.88 | 26.75 |
| tt_100C_1v80 | X | C | - | positive | 2 | 145.4 | 92.2 | 14.95 | 28.25 |
| tt_100C_1v80 | X | C | - | positive | 10 | 179.8 | 113.7 | 14.17 | 28.67 |
| tt_100C_1v80 | X | C | - | positive | 40 | 271.7 | 168.7 | 14.32 | 29.52 |
| tt_100C_1v80 | X | D | - | positive | 2 | 149.1 | 96.5 | 14.70 | 31.18 |
| tt_100C_1v80 | X | D | - | positive | 10 | 183.4 | 118.6 | 15.49 | 31.60 |
| tt_100C_1v80 | X | D | - | positive | 40 | 275.5 | 174.4 | 16.12 | 32.25 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.1931 |
| ss_100C_1v60 | 6.1036 |
| ff_n40C_1v95 | 0.3819 |
| tt_100C_1v80 | 44.2571 |

## Devices (schematic netlist)

```
.subckt urow272__and4_2 A B C D VGND VNB VPB VPWR X
XMN0_0 nx A s0m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_1 s0m1 B s0m2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_2 s0m2 C s0m3 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_3 s0m3 D VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMP0_0 VPWR A nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_1 VPWR B nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_2 VPWR C nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_3 VPWR D nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMN1 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.3 nf=1 m=1
XMP1 VPWR nx X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
