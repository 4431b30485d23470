# urow333__and4_1

![layout](img/and4_1.svg) ![symbol](img/and4_1.sym.svg)

Size 3.84 x 3.33 um (8 sites of urow333_site), area 12.7872 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 4.25 |
| B | input | signal | 4.18 |
| C | input | signal | 4.20 |
| D | input | signal | 4.24 |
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
| tt_025C_1v80 | X | A | - | positive | 2 | 94.4 | 72.1 | 9.22 | 21.07 |
| tt_025C_1v80 | X | A | - | positive | 10 | 137.3 | 93.2 | 9.63 | 21.06 |
| tt_025C_1v80 | X | A | - | positive | 40 | 272.0 | 150.9 | 10.41 | 21.14 |
| tt_025C_1v80 | X | B | - | positive | 2 | 104.0 | 81.4 | 9.83 | 25.47 |
| tt_025C_1v80 | X | B | - | positive | 10 | 146.9 | 103.2 | 10.22 | 25.63 |
| tt_025C_1v80 | X | B | - | positive | 40 | 281.7 | 161.4 | 10.99 | 25.75 |
| tt_025C_1v80 | X | C | - | positive | 2 | 109.4 | 88.7 | 9.81 | 29.46 |
| tt_025C_1v80 | X | C | - | positive | 10 | 152.4 | 111.2 | 10.29 | 29.71 |
| tt_025C_1v80 | X | C | - | positive | 40 | 287.2 | 170.0 | 11.26 | 29.84 |
| tt_025C_1v80 | X | D | - | positive | 2 | 112.4 | 94.7 | 9.61 | 33.56 |
| tt_025C_1v80 | X | D | - | positive | 10 | 155.4 | 118.1 | 10.06 | 33.77 |
| tt_025C_1v80 | X | D | - | positive | 40 | 290.2 | 177.8 | 10.87 | 33.93 |
| ss_100C_1v60 | X | A | - | positive | 2 | 147.5 | 98.5 | 7.76 | 15.85 |
| ss_100C_1v60 | X | A | - | positive | 10 | 206.9 | 128.1 | 7.68 | 17.03 |
| ss_100C_1v60 | X | A | - | positive | 40 | 382.0 | 211.1 | 8.76 | 17.67 |
| ss_100C_1v60 | X | B | - | positive | 2 | 165.9 | 111.1 | 10.22 | 19.84 |
| ss_100C_1v60 | X | B | - | positive | 10 | 225.4 | 141.3 | 10.95 | 20.77 |
| ss_100C_1v60 | X | B | - | positive | 40 | 400.5 | 224.9 | 9.27 | 21.28 |
| ss_100C_1v60 | X | C | - | positive | 2 | 176.4 | 120.4 | 8.23 | 23.11 |
| ss_100C_1v60 | X | C | - | positive | 10 | 235.9 | 151.3 | 7.26 | 23.99 |
| ss_100C_1v60 | X | C | - | positive | 40 | 411.1 | 235.9 | 9.40 | 24.59 |
| ss_100C_1v60 | X | D | - | positive | 2 | 182.0 | 128.0 | 8.04 | 26.48 |
| ss_100C_1v60 | X | D | - | positive | 10 | 241.5 | 159.8 | 7.81 | 27.18 |
| ss_100C_1v60 | X | D | - | positive | 40 | 416.6 | 245.5 | 9.26 | 27.80 |
| ff_n40C_1v95 | X | A | - | positive | 2 | 67.8 | 58.6 | 9.76 | 23.60 |
| ff_n40C_1v95 | X | A | - | positive | 10 | 103.6 | 75.3 | 10.55 | 24.30 |
| ff_n40C_1v95 | X | A | - | positive | 40 | 223.1 | 119.0 | 10.82 | 24.40 |
| ff_n40C_1v95 | X | B | - | positive | 2 | 73.2 | 66.1 | 10.42 | 29.17 |
| ff_n40C_1v95 | X | B | - | positive | 10 | 109.0 | 83.6 | 11.10 | 29.45 |
| ff_n40C_1v95 | X | B | - | positive | 40 | 228.5 | 127.9 | 11.48 | 29.61 |
| ff_n40C_1v95 | X | C | - | positive | 2 | 75.9 | 72.1 | 10.43 | 33.96 |
| ff_n40C_1v95 | X | C | - | positive | 10 | 111.7 | 90.5 | 11.17 | 34.17 |
| ff_n40C_1v95 | X | C | - | positive | 40 | 231.2 | 135.5 | 11.52 | 34.29 |
| ff_n40C_1v95 | X | D | - | positive | 2 | 77.3 | 77.5 | 10.19 | 38.74 |
| ff_n40C_1v95 | X | D | - | positive | 10 | 113.1 | 96.7 | 10.90 | 38.89 |
| ff_n40C_1v95 | X | D | - | positive | 40 | 232.7 | 142.4 | 11.29 | 39.03 |
| tt_100C_1v80 | X | A | - | positive | 2 | 99.8 | 70.1 | 11.08 | 21.73 |
| tt_100C_1v80 | X | A | - | positive | 10 | 142.6 | 92.7 | 10.88 | 21.95 |
| tt_100C_1v80 | X | A | - | positive | 40 | 270.7 | 156.2 | 10.64 | 21.92 |
| tt_100C_1v80 | X | B | - | positive | 2 | 111.4 | 78.8 | 9.95 | 26.54 |
| tt_100C_1v80 | X | B | - | positive | 10 | 154.2 | 102.1 | 11.76 | 26.76 |
| tt_100C_1v80 | X | B | - | positive | 40 | 282.3 | 166.2 | 13.01 | 26.79 |
| tt_100C_1v80 | X | C | - | positive | 2 | 118.2 | 85.4 | 9.41 | 30.93 |
| tt_100C_1v80 | X | C | - | positive | 10 | 161.0 | 109.4 | 11.74 | 31.05 |
| tt_100C_1v80 | X | C | - | positive | 40 | 289.1 | 174.2 | 12.94 | 31.08 |
| tt_100C_1v80 | X | D | - | positive | 2 | 121.9 | 90.6 | 10.56 | 35.28 |
| tt_100C_1v80 | X | D | - | positive | 10 | 164.7 | 115.5 | 11.36 | 35.33 |
| tt_100C_1v80 | X | D | - | positive | 40 | 292.9 | 181.3 | 11.59 | 35.35 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.7502 |
| ss_100C_1v60 | 3.4821 |
| ff_n40C_1v95 | 0.2818 |
| tt_100C_1v80 | 28.0282 |

## Devices (schematic netlist)

```
.subckt urow333__and4_1 A B C D VGND VNB VPB VPWR X
XMN0_0 nx A s0m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_1 s0m1 B s0m2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_2 s0m2 C s0m3 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_3 s0m3 D VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMP0_0 VPWR A nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_1 VPWR B nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_2 VPWR C nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_3 VPWR D nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMN1 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMP1 VPWR nx X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
