# urow333__or4_1

![layout](img/or4_1.svg) ![symbol](img/or4_1.sym.svg)

Size 3.84 x 3.33 um (8 sites of urow333_site), area 12.7872 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 3.59 |
| B | input | signal | 3.53 |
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
| tt_025C_1v80 | X | A | - | positive | 2 | 77.2 | 230.0 | 12.00 | 30.91 |
| tt_025C_1v80 | X | A | - | positive | 10 | 115.9 | 267.1 | 12.38 | 30.60 |
| tt_025C_1v80 | X | A | - | positive | 40 | 250.3 | 351.7 | 12.96 | 30.78 |
| tt_025C_1v80 | X | B | - | positive | 2 | 76.7 | 219.3 | 10.85 | 28.47 |
| tt_025C_1v80 | X | B | - | positive | 10 | 114.4 | 256.4 | 11.24 | 28.15 |
| tt_025C_1v80 | X | B | - | positive | 40 | 247.7 | 341.0 | 11.75 | 28.34 |
| tt_025C_1v80 | X | C | - | positive | 2 | 73.5 | 195.4 | 8.42 | 26.14 |
| tt_025C_1v80 | X | C | - | positive | 10 | 110.5 | 232.5 | 8.84 | 25.83 |
| tt_025C_1v80 | X | C | - | positive | 40 | 243.1 | 317.1 | 9.34 | 26.01 |
| tt_025C_1v80 | X | D | - | positive | 2 | 66.9 | 150.8 | 5.76 | 23.62 |
| tt_025C_1v80 | X | D | - | positive | 10 | 103.7 | 188.0 | 6.28 | 23.34 |
| tt_025C_1v80 | X | D | - | positive | 40 | 236.1 | 272.5 | 6.72 | 23.51 |
| ss_100C_1v60 | X | A | - | positive | 2 | 113.3 | 337.4 | 10.50 | 24.80 |
| ss_100C_1v60 | X | A | - | positive | 10 | 164.7 | 390.6 | 10.81 | 24.87 |
| ss_100C_1v60 | X | A | - | positive | 40 | 337.8 | 511.4 | 11.21 | 25.10 |
| ss_100C_1v60 | X | B | - | positive | 2 | 112.0 | 322.8 | 9.44 | 22.80 |
| ss_100C_1v60 | X | B | - | positive | 10 | 161.8 | 376.0 | 9.76 | 22.84 |
| ss_100C_1v60 | X | B | - | positive | 40 | 332.7 | 496.9 | 10.10 | 23.08 |
| ss_100C_1v60 | X | C | - | positive | 2 | 106.5 | 289.6 | 7.35 | 20.89 |
| ss_100C_1v60 | X | C | - | positive | 10 | 154.9 | 342.7 | 7.69 | 20.93 |
| ss_100C_1v60 | X | C | - | positive | 40 | 324.5 | 463.6 | 8.02 | 21.16 |
| ss_100C_1v60 | X | D | - | positive | 2 | 95.8 | 226.9 | 5.06 | 18.84 |
| ss_100C_1v60 | X | D | - | positive | 10 | 143.8 | 280.2 | 5.46 | 18.91 |
| ss_100C_1v60 | X | D | - | positive | 40 | 312.8 | 400.9 | 5.73 | 19.14 |
| ff_n40C_1v95 | X | A | - | positive | 2 | 58.5 | 173.1 | 12.74 | 36.31 |
| ff_n40C_1v95 | X | A | - | positive | 10 | 92.2 | 201.0 | 13.12 | 35.10 |
| ff_n40C_1v95 | X | A | - | positive | 40 | 211.9 | 265.1 | 13.84 | 35.02 |
| ff_n40C_1v95 | X | B | - | positive | 2 | 58.3 | 164.5 | 11.60 | 33.57 |
| ff_n40C_1v95 | X | B | - | positive | 10 | 91.4 | 192.4 | 12.00 | 32.36 |
| ff_n40C_1v95 | X | B | - | positive | 40 | 210.4 | 256.5 | 12.64 | 32.29 |
| ff_n40C_1v95 | X | C | - | positive | 2 | 56.3 | 145.8 | 8.99 | 30.96 |
| ff_n40C_1v95 | X | C | - | positive | 10 | 88.8 | 173.7 | 9.43 | 29.76 |
| ff_n40C_1v95 | X | C | - | positive | 40 | 207.6 | 237.8 | 10.07 | 29.69 |
| ff_n40C_1v95 | X | D | - | positive | 2 | 51.5 | 111.4 | 6.16 | 28.13 |
| ff_n40C_1v95 | X | D | - | positive | 10 | 84.0 | 139.4 | 6.70 | 26.98 |
| ff_n40C_1v95 | X | D | - | positive | 40 | 202.7 | 203.4 | 7.30 | 26.91 |
| tt_100C_1v80 | X | A | - | positive | 2 | 81.1 | 222.6 | 13.42 | 34.66 |
| tt_100C_1v80 | X | A | - | positive | 10 | 118.6 | 260.8 | 13.67 | 33.54 |
| tt_100C_1v80 | X | A | - | positive | 40 | 245.2 | 351.2 | 14.19 | 33.15 |
| tt_100C_1v80 | X | B | - | positive | 2 | 80.6 | 211.4 | 11.94 | 31.86 |
| tt_100C_1v80 | X | B | - | positive | 10 | 116.9 | 249.6 | 12.22 | 30.72 |
| tt_100C_1v80 | X | B | - | positive | 40 | 242.0 | 340.0 | 12.67 | 30.33 |
| tt_100C_1v80 | X | C | - | positive | 2 | 76.8 | 186.7 | 9.17 | 29.17 |
| tt_100C_1v80 | X | C | - | positive | 10 | 112.1 | 224.9 | 9.51 | 28.04 |
| tt_100C_1v80 | X | C | - | positive | 40 | 236.3 | 315.3 | 9.96 | 27.64 |
| tt_100C_1v80 | X | D | - | positive | 2 | 68.8 | 142.5 | 6.23 | 26.31 |
| tt_100C_1v80 | X | D | - | positive | 10 | 103.7 | 180.7 | 6.69 | 25.23 |
| tt_100C_1v80 | X | D | - | positive | 40 | 227.8 | 271.0 | 7.10 | 24.83 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.2104 |
| ss_100C_1v60 | 0.8880 |
| ff_n40C_1v95 | 0.1369 |
| tt_100C_1v80 | 6.0785 |

## Devices (schematic netlist)

```
.subckt urow333__or4_1 A B C D VGND VNB VPB VPWR X
XMN0_0 nx A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN0_1 nx B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN0_2 nx C VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN0_3 nx D VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMP0_0 s0n1 D nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_1 s0n2 C s0n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_2 s0n3 B s0n2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_3 VPWR A s0n3 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMN1 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMP1 VPWR nx X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
