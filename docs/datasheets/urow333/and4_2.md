# urow333__and4_2

![layout](img/and4_2.svg) ![symbol](img/and4_2.sym.svg)

Size 4.32 x 3.33 um (9 sites of urow333_site), area 14.3856 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 4.08 |
| B | input | signal | 4.02 |
| C | input | signal | 4.03 |
| D | input | signal | 4.06 |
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
| tt_025C_1v80 | X | A | - | positive | 2 | 102.8 | 80.5 | 16.81 | 27.71 |
| tt_025C_1v80 | X | A | - | positive | 10 | 129.8 | 95.3 | 16.87 | 28.31 |
| tt_025C_1v80 | X | A | - | positive | 40 | 204.6 | 131.6 | 17.35 | 29.25 |
| tt_025C_1v80 | X | B | - | positive | 2 | 112.3 | 89.2 | 17.51 | 32.41 |
| tt_025C_1v80 | X | B | - | positive | 10 | 139.3 | 104.7 | 17.10 | 32.95 |
| tt_025C_1v80 | X | B | - | positive | 40 | 214.3 | 141.7 | 17.00 | 33.60 |
| tt_025C_1v80 | X | C | - | positive | 2 | 117.7 | 96.2 | 17.47 | 36.65 |
| tt_025C_1v80 | X | C | - | positive | 10 | 144.7 | 112.3 | 17.41 | 37.08 |
| tt_025C_1v80 | X | C | - | positive | 40 | 219.7 | 150.0 | 17.47 | 37.61 |
| tt_025C_1v80 | X | D | - | positive | 2 | 120.7 | 102.3 | 17.18 | 40.76 |
| tt_025C_1v80 | X | D | - | positive | 10 | 147.8 | 118.9 | 17.27 | 41.11 |
| tt_025C_1v80 | X | D | - | positive | 40 | 222.6 | 157.5 | 17.46 | 41.62 |
| ss_100C_1v60 | X | A | - | positive | 2 | 161.9 | 110.2 | 13.38 | 22.91 |
| ss_100C_1v60 | X | A | - | positive | 10 | 201.0 | 130.5 | 14.24 | 22.79 |
| ss_100C_1v60 | X | A | - | positive | 40 | 303.2 | 181.4 | 14.60 | 23.75 |
| ss_100C_1v60 | X | B | - | positive | 2 | 180.2 | 122.4 | 12.94 | 26.24 |
| ss_100C_1v60 | X | B | - | positive | 10 | 219.4 | 143.1 | 14.83 | 26.02 |
| ss_100C_1v60 | X | B | - | positive | 40 | 321.6 | 194.7 | 15.21 | 27.39 |
| ss_100C_1v60 | X | C | - | positive | 2 | 190.7 | 131.7 | 15.01 | 29.23 |
| ss_100C_1v60 | X | C | - | positive | 10 | 229.9 | 152.9 | 13.80 | 29.12 |
| ss_100C_1v60 | X | C | - | positive | 40 | 332.1 | 205.3 | 16.07 | 30.59 |
| ss_100C_1v60 | X | D | - | positive | 2 | 196.3 | 139.4 | 14.58 | 32.45 |
| ss_100C_1v60 | X | D | - | positive | 10 | 235.4 | 161.2 | 14.42 | 32.30 |
| ss_100C_1v60 | X | D | - | positive | 40 | 337.7 | 214.6 | 15.23 | 33.70 |
| ff_n40C_1v95 | X | A | - | positive | 2 | 72.9 | 65.7 | 18.54 | 33.76 |
| ff_n40C_1v95 | X | A | - | positive | 10 | 94.3 | 77.6 | 18.41 | 33.12 |
| ff_n40C_1v95 | X | A | - | positive | 40 | 157.8 | 106.1 | 18.79 | 33.83 |
| ff_n40C_1v95 | X | B | - | positive | 2 | 78.3 | 72.5 | 19.19 | 38.84 |
| ff_n40C_1v95 | X | B | - | positive | 10 | 99.7 | 85.2 | 18.76 | 38.34 |
| ff_n40C_1v95 | X | B | - | positive | 40 | 163.2 | 114.6 | 19.38 | 38.83 |
| ff_n40C_1v95 | X | C | - | positive | 2 | 80.9 | 78.3 | 19.20 | 43.59 |
| ff_n40C_1v95 | X | C | - | positive | 10 | 102.3 | 91.5 | 18.83 | 43.09 |
| ff_n40C_1v95 | X | C | - | positive | 40 | 165.9 | 121.8 | 19.31 | 43.35 |
| ff_n40C_1v95 | X | D | - | positive | 2 | 82.4 | 83.5 | 18.97 | 48.86 |
| ff_n40C_1v95 | X | D | - | positive | 10 | 103.8 | 97.3 | 18.86 | 47.91 |
| ff_n40C_1v95 | X | D | - | positive | 40 | 167.3 | 128.4 | 19.12 | 48.07 |
| tt_100C_1v80 | X | A | - | positive | 2 | 110.7 | 77.8 | 19.01 | 30.45 |
| tt_100C_1v80 | X | A | - | positive | 10 | 137.6 | 93.1 | 18.91 | 30.09 |
| tt_100C_1v80 | X | A | - | positive | 40 | 211.5 | 132.2 | 18.51 | 30.67 |
| tt_100C_1v80 | X | B | - | positive | 2 | 122.3 | 86.0 | 23.39 | 35.15 |
| tt_100C_1v80 | X | B | - | positive | 10 | 149.1 | 101.9 | 19.39 | 34.95 |
| tt_100C_1v80 | X | B | - | positive | 40 | 223.1 | 141.7 | 19.09 | 35.40 |
| tt_100C_1v80 | X | C | - | positive | 2 | 129.1 | 92.4 | 23.59 | 39.99 |
| tt_100C_1v80 | X | C | - | positive | 10 | 156.0 | 108.9 | 19.47 | 39.31 |
| tt_100C_1v80 | X | C | - | positive | 40 | 229.9 | 149.4 | 19.16 | 39.68 |
| tt_100C_1v80 | X | D | - | positive | 2 | 132.8 | 97.8 | 19.15 | 44.33 |
| tt_100C_1v80 | X | D | - | positive | 10 | 159.7 | 114.7 | 19.30 | 43.67 |
| tt_100C_1v80 | X | D | - | positive | 40 | 233.7 | 156.2 | 18.85 | 43.93 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.2764 |
| ss_100C_1v60 | 6.1612 |
| ff_n40C_1v95 | 0.4279 |
| tt_100C_1v80 | 50.0357 |

## Devices (schematic netlist)

```
.subckt urow333__and4_2 A B C D VGND VNB VPB VPWR X
XMN0_0 nx A s0m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_1 s0m1 B s0m2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_2 s0m2 C s0m3 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_3 s0m3 D VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMP0_0 VPWR A nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_1 VPWR B nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_2 VPWR C nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_3 VPWR D nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMN1 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.95 nf=1 m=1
XMP1 VPWR nx X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
