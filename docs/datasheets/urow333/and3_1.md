# urow333__and3_1

![layout](img/and3_1.svg) ![symbol](img/and3_1.sym.svg)

Size 3.36 x 3.33 um (7 sites of urow333_site), area 11.1888 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 4.21 |
| B | input | signal | 4.15 |
| C | input | signal | 4.19 |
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
| tt_025C_1v80 | X | A | - | positive | 2 | 77.5 | 67.3 | 6.40 | 20.37 |
| tt_025C_1v80 | X | A | - | positive | 10 | 116.8 | 87.4 | 6.36 | 20.36 |
| tt_025C_1v80 | X | A | - | positive | 40 | 250.0 | 144.1 | 8.40 | 20.74 |
| tt_025C_1v80 | X | B | - | positive | 2 | 83.6 | 76.6 | 6.95 | 24.19 |
| tt_025C_1v80 | X | B | - | positive | 10 | 122.9 | 97.4 | 7.11 | 24.93 |
| tt_025C_1v80 | X | B | - | positive | 40 | 256.0 | 154.5 | 8.93 | 25.33 |
| tt_025C_1v80 | X | C | - | positive | 2 | 86.1 | 83.8 | 6.66 | 28.53 |
| tt_025C_1v80 | X | C | - | positive | 10 | 125.5 | 105.3 | 6.17 | 29.05 |
| tt_025C_1v80 | X | C | - | positive | 40 | 258.5 | 163.2 | 8.57 | 29.49 |
| ss_100C_1v60 | X | A | - | positive | 2 | 117.2 | 91.4 | 5.79 | 15.96 |
| ss_100C_1v60 | X | A | - | positive | 10 | 170.1 | 119.6 | 6.09 | 16.47 |
| ss_100C_1v60 | X | A | - | positive | 40 | 341.1 | 201.4 | 6.52 | 17.29 |
| ss_100C_1v60 | X | B | - | positive | 2 | 129.2 | 103.8 | 6.40 | 19.74 |
| ss_100C_1v60 | X | B | - | positive | 10 | 182.1 | 132.7 | 6.64 | 20.17 |
| ss_100C_1v60 | X | B | - | positive | 40 | 353.3 | 215.1 | 6.59 | 21.03 |
| ss_100C_1v60 | X | C | - | positive | 2 | 134.6 | 113.1 | 5.69 | 23.05 |
| ss_100C_1v60 | X | C | - | positive | 10 | 187.5 | 142.7 | 6.09 | 23.43 |
| ss_100C_1v60 | X | C | - | positive | 40 | 358.7 | 225.9 | 6.80 | 24.27 |
| ff_n40C_1v95 | X | A | - | positive | 2 | 57.0 | 55.0 | 7.43 | 23.11 |
| ff_n40C_1v95 | X | A | - | positive | 10 | 90.8 | 70.8 | 6.95 | 23.53 |
| ff_n40C_1v95 | X | A | - | positive | 40 | 209.8 | 113.7 | 8.27 | 23.87 |
| ff_n40C_1v95 | X | B | - | positive | 2 | 60.5 | 62.4 | 7.98 | 28.25 |
| ff_n40C_1v95 | X | B | - | positive | 10 | 94.3 | 79.1 | 7.57 | 28.65 |
| ff_n40C_1v95 | X | B | - | positive | 40 | 213.3 | 122.5 | 8.90 | 28.95 |
| ff_n40C_1v95 | X | C | - | positive | 2 | 61.3 | 68.6 | 7.80 | 33.13 |
| ff_n40C_1v95 | X | C | - | positive | 10 | 95.1 | 86.1 | 7.42 | 33.45 |
| ff_n40C_1v95 | X | C | - | positive | 40 | 214.1 | 130.1 | 8.76 | 33.78 |
| tt_100C_1v80 | X | A | - | positive | 2 | 81.2 | 65.6 | 7.63 | 20.92 |
| tt_100C_1v80 | X | A | - | positive | 10 | 119.8 | 87.2 | 8.06 | 21.38 |
| tt_100C_1v80 | X | A | - | positive | 40 | 245.1 | 149.8 | 9.16 | 21.60 |
| tt_100C_1v80 | X | B | - | positive | 2 | 88.4 | 74.2 | 8.19 | 25.73 |
| tt_100C_1v80 | X | B | - | positive | 10 | 127.1 | 96.6 | 8.64 | 26.15 |
| tt_100C_1v80 | X | B | - | positive | 40 | 252.3 | 159.7 | 9.89 | 26.36 |
| tt_100C_1v80 | X | C | - | positive | 2 | 91.6 | 80.8 | 8.05 | 30.12 |
| tt_100C_1v80 | X | C | - | positive | 10 | 130.3 | 103.9 | 8.68 | 30.50 |
| tt_100C_1v80 | X | C | - | positive | 40 | 255.5 | 167.7 | 10.96 | 30.72 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.7662 |
| ss_100C_1v60 | 3.6495 |
| ff_n40C_1v95 | 0.2683 |
| tt_100C_1v80 | 29.5085 |

## Devices (schematic netlist)

```
.subckt urow333__and3_1 A B C VGND VNB VPB VPWR X
XMN0_0 nx A s0m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_1 s0m1 B s0m2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_2 s0m2 C VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMP0_0 VPWR A nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_1 VPWR B nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_2 VPWR C nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMN1 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMP1 VPWR nx X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
