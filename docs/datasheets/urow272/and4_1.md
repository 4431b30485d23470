# urow272__and4_1

![layout](img/and4_1.svg) ![symbol](img/and4_1.sym.svg)

Size 3.68 x 2.72 um (8 sites of urow272_site), area 10.0096 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 3.17 |
| B | input | signal | 3.15 |
| C | input | signal | 3.13 |
| D | input | signal | 3.13 |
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
| tt_025C_1v80 | X | A | - | positive | 2 | 110.6 | 77.3 | 7.48 | 16.06 |
| tt_025C_1v80 | X | A | - | positive | 10 | 164.9 | 106.2 | 8.11 | 16.40 |
| tt_025C_1v80 | X | A | - | positive | 40 | 333.7 | 191.1 | 8.61 | 16.47 |
| tt_025C_1v80 | X | B | - | positive | 2 | 119.6 | 84.6 | 7.69 | 18.59 |
| tt_025C_1v80 | X | B | - | positive | 10 | 173.8 | 114.1 | 8.55 | 19.19 |
| tt_025C_1v80 | X | B | - | positive | 40 | 342.6 | 199.3 | 9.30 | 19.26 |
| tt_025C_1v80 | X | C | - | positive | 2 | 125.2 | 90.6 | 8.00 | 21.41 |
| tt_025C_1v80 | X | C | - | positive | 10 | 179.4 | 120.8 | 8.48 | 21.85 |
| tt_025C_1v80 | X | C | - | positive | 40 | 348.2 | 206.5 | 8.92 | 21.99 |
| tt_025C_1v80 | X | D | - | positive | 2 | 128.1 | 95.7 | 7.82 | 24.06 |
| tt_025C_1v80 | X | D | - | positive | 10 | 182.4 | 126.7 | 8.31 | 24.50 |
| tt_025C_1v80 | X | D | - | positive | 40 | 351.2 | 213.0 | 8.86 | 24.65 |
| ss_100C_1v60 | X | A | - | positive | 2 | 179.4 | 107.2 | 7.03 | 12.31 |
| ss_100C_1v60 | X | A | - | positive | 10 | 255.7 | 149.3 | 7.12 | 13.88 |
| ss_100C_1v60 | X | A | - | positive | 40 | 475.9 | 276.7 | 7.25 | 13.51 |
| ss_100C_1v60 | X | B | - | positive | 2 | 197.5 | 116.8 | 7.56 | 14.52 |
| ss_100C_1v60 | X | B | - | positive | 10 | 273.8 | 159.5 | 8.09 | 15.88 |
| ss_100C_1v60 | X | B | - | positive | 40 | 493.9 | 287.5 | 7.95 | 15.74 |
| ss_100C_1v60 | X | C | - | positive | 2 | 208.6 | 124.6 | 7.31 | 16.73 |
| ss_100C_1v60 | X | C | - | positive | 10 | 284.9 | 168.0 | 8.51 | 18.09 |
| ss_100C_1v60 | X | C | - | positive | 40 | 505.1 | 296.6 | 8.10 | 17.82 |
| ss_100C_1v60 | X | D | - | positive | 2 | 214.4 | 130.8 | 7.19 | 18.76 |
| ss_100C_1v60 | X | D | - | positive | 10 | 290.8 | 175.2 | 8.91 | 20.21 |
| ss_100C_1v60 | X | D | - | positive | 40 | 510.9 | 304.7 | 8.32 | 19.95 |
| ff_n40C_1v95 | X | A | - | positive | 2 | 78.1 | 62.9 | 8.21 | 18.58 |
| ff_n40C_1v95 | X | A | - | positive | 10 | 123.7 | 85.2 | 8.23 | 18.86 |
| ff_n40C_1v95 | X | A | - | positive | 40 | 276.1 | 147.9 | 8.36 | 18.97 |
| ff_n40C_1v95 | X | B | - | positive | 2 | 82.9 | 69.0 | 8.74 | 21.52 |
| ff_n40C_1v95 | X | B | - | positive | 10 | 128.4 | 92.0 | 8.70 | 22.02 |
| ff_n40C_1v95 | X | B | - | positive | 40 | 280.9 | 155.1 | 8.85 | 22.19 |
| ff_n40C_1v95 | X | C | - | positive | 2 | 85.4 | 74.2 | 8.67 | 24.60 |
| ff_n40C_1v95 | X | C | - | positive | 10 | 131.0 | 98.0 | 8.70 | 25.10 |
| ff_n40C_1v95 | X | C | - | positive | 40 | 283.4 | 161.5 | 8.83 | 25.29 |
| ff_n40C_1v95 | X | D | - | positive | 2 | 86.7 | 78.8 | 8.36 | 27.73 |
| ff_n40C_1v95 | X | D | - | positive | 10 | 132.3 | 103.4 | 8.54 | 28.21 |
| ff_n40C_1v95 | X | D | - | positive | 40 | 284.8 | 167.5 | 8.69 | 28.38 |
| tt_100C_1v80 | X | A | - | positive | 2 | 117.0 | 75.1 | 8.51 | 16.99 |
| tt_100C_1v80 | X | A | - | positive | 10 | 170.7 | 106.3 | 8.16 | 18.00 |
| tt_100C_1v80 | X | A | - | positive | 40 | 329.9 | 200.0 | 8.89 | 17.53 |
| tt_100C_1v80 | X | B | - | positive | 2 | 127.8 | 81.9 | 9.81 | 19.90 |
| tt_100C_1v80 | X | B | - | positive | 10 | 181.6 | 113.7 | 6.20 | 20.81 |
| tt_100C_1v80 | X | B | - | positive | 40 | 340.8 | 207.8 | 8.04 | 20.45 |
| tt_100C_1v80 | X | C | - | positive | 2 | 134.9 | 87.4 | 7.90 | 22.76 |
| tt_100C_1v80 | X | C | - | positive | 10 | 188.6 | 119.8 | 9.58 | 23.68 |
| tt_100C_1v80 | X | C | - | positive | 40 | 347.7 | 214.5 | 9.84 | 23.32 |
| tt_100C_1v80 | X | D | - | positive | 2 | 138.5 | 91.7 | 7.65 | 25.57 |
| tt_100C_1v80 | X | D | - | positive | 10 | 192.3 | 125.0 | 7.92 | 26.49 |
| tt_100C_1v80 | X | D | - | positive | 40 | 351.4 | 220.4 | 8.92 | 26.11 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.7035 |
| ss_100C_1v60 | 3.4467 |
| ff_n40C_1v95 | 0.2560 |
| tt_100C_1v80 | 24.7887 |

## Devices (schematic netlist)

```
.subckt urow272__and4_1 A B C D VGND VNB VPB VPWR X
XMN0_0 nx A s0m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_1 s0m1 B s0m2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_2 s0m2 C s0m3 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_3 s0m3 D VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMP0_0 VPWR A nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_1 VPWR B nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_2 VPWR C nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_3 VPWR D nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMN1 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMP1 VPWR nx X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
