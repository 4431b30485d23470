# urow272__and3_2

![layout](img/and3_2.svg) ![symbol](img/and3_2.sym.svg)

Size 3.68 x 2.72 um (8 sites of urow272_site), area 10.0096 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 3.10 |
| B | input | signal | 3.10 |
| C | input | signal | 3.09 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| X | output | signal |  |

## Function

- X = (A&B&C)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | X | A | - | positive | 2 | 95.0 | 79.0 | 10.90 | 20.45 |
| tt_025C_1v80 | X | A | - | positive | 10 | 125.5 | 98.0 | 11.11 | 20.91 |
| tt_025C_1v80 | X | A | - | positive | 40 | 213.9 | 146.4 | 11.55 | 21.66 |
| tt_025C_1v80 | X | B | - | positive | 2 | 100.6 | 85.8 | 11.31 | 23.15 |
| tt_025C_1v80 | X | B | - | positive | 10 | 131.0 | 105.2 | 11.50 | 23.60 |
| tt_025C_1v80 | X | B | - | positive | 40 | 219.5 | 154.1 | 12.15 | 24.29 |
| tt_025C_1v80 | X | C | - | positive | 2 | 103.1 | 91.6 | 11.19 | 25.87 |
| tt_025C_1v80 | X | C | - | positive | 10 | 133.5 | 111.6 | 11.40 | 26.26 |
| tt_025C_1v80 | X | C | - | positive | 40 | 222.0 | 161.1 | 12.00 | 26.95 |
| ss_100C_1v60 | X | A | - | positive | 2 | 150.8 | 108.7 | 9.40 | 16.32 |
| ss_100C_1v60 | X | A | - | positive | 10 | 194.7 | 135.6 | 8.64 | 16.57 |
| ss_100C_1v60 | X | A | - | positive | 40 | 313.0 | 206.6 | 9.58 | 16.41 |
| ss_100C_1v60 | X | B | - | positive | 2 | 162.3 | 117.9 | 9.75 | 18.40 |
| ss_100C_1v60 | X | B | - | positive | 10 | 206.2 | 145.1 | 9.30 | 18.73 |
| ss_100C_1v60 | X | B | - | positive | 40 | 324.5 | 216.8 | 11.26 | 18.71 |
| ss_100C_1v60 | X | C | - | positive | 2 | 168.0 | 125.5 | 9.62 | 20.44 |
| ss_100C_1v60 | X | C | - | positive | 10 | 211.9 | 153.2 | 9.16 | 20.88 |
| ss_100C_1v60 | X | C | - | positive | 40 | 330.2 | 225.6 | 9.87 | 20.58 |
| ff_n40C_1v95 | X | A | - | positive | 2 | 68.0 | 65.0 | 12.15 | 23.97 |
| ff_n40C_1v95 | X | A | - | positive | 10 | 92.8 | 80.1 | 12.33 | 24.21 |
| ff_n40C_1v95 | X | A | - | positive | 40 | 170.9 | 116.9 | 12.58 | 24.85 |
| ff_n40C_1v95 | X | B | - | positive | 2 | 70.7 | 70.5 | 12.60 | 27.24 |
| ff_n40C_1v95 | X | B | - | positive | 10 | 95.5 | 86.2 | 12.35 | 27.32 |
| ff_n40C_1v95 | X | B | - | positive | 40 | 173.6 | 123.8 | 13.13 | 27.94 |
| ff_n40C_1v95 | X | C | - | positive | 2 | 71.2 | 75.5 | 12.45 | 30.51 |
| ff_n40C_1v95 | X | C | - | positive | 10 | 96.0 | 91.8 | 12.29 | 30.44 |
| ff_n40C_1v95 | X | C | - | positive | 40 | 174.2 | 130.0 | 13.07 | 31.03 |
| tt_100C_1v80 | X | A | - | positive | 2 | 101.0 | 76.2 | 12.36 | 21.88 |
| tt_100C_1v80 | X | A | - | positive | 10 | 131.4 | 96.1 | 12.64 | 22.12 |
| tt_100C_1v80 | X | A | - | positive | 40 | 216.6 | 148.7 | 13.15 | 22.60 |
| tt_100C_1v80 | X | B | - | positive | 2 | 107.7 | 82.5 | 12.78 | 24.85 |
| tt_100C_1v80 | X | B | - | positive | 10 | 138.1 | 102.9 | 12.13 | 24.97 |
| tt_100C_1v80 | X | B | - | positive | 40 | 223.2 | 156.1 | 13.15 | 25.44 |
| tt_100C_1v80 | X | C | - | positive | 2 | 110.9 | 87.9 | 12.65 | 27.80 |
| tt_100C_1v80 | X | C | - | positive | 10 | 141.3 | 108.7 | 11.43 | 27.81 |
| tt_100C_1v80 | X | C | - | positive | 40 | 226.4 | 162.5 | 11.39 | 28.24 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.1754 |
| ss_100C_1v60 | 6.0926 |
| ff_n40C_1v95 | 0.3606 |
| tt_100C_1v80 | 44.2673 |

## Devices (schematic netlist)

```
.subckt urow272__and3_2 A B C VGND VNB VPB VPWR X
XMN0_0 nx A s0m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_1 s0m1 B s0m2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_2 s0m2 C VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMP0_0 VPWR A nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_1 VPWR B nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_2 VPWR C nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMN1 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.3 nf=1 m=1
XMP1 VPWR nx X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
