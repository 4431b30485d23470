# urow333__o21a_2

![layout](img/o21a_2.svg) ![symbol](img/o21a_2.sym.svg)

Size 3.84 x 3.33 um (8 sites of urow333_site), area 12.7872 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A1 | input | signal | 4.22 |
| A2 | input | signal | 4.26 |
| B1 | input | signal | 4.32 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| X | output | signal |  |

## Function

- X = (A1&B1) | (A2&B1)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | X | A1 | - | positive | 2 | 80.6 | 158.2 | 16.48 | 37.54 |
| tt_025C_1v80 | X | A1 | - | positive | 10 | 102.0 | 179.0 | 16.54 | 36.78 |
| tt_025C_1v80 | X | A1 | - | positive | 40 | 170.6 | 226.4 | 17.19 | 37.08 |
| tt_025C_1v80 | X | A2 | - | positive | 2 | 75.1 | 146.4 | 14.81 | 35.11 |
| tt_025C_1v80 | X | A2 | - | positive | 10 | 96.4 | 167.2 | 15.43 | 34.36 |
| tt_025C_1v80 | X | A2 | - | positive | 40 | 164.7 | 214.6 | 16.46 | 34.64 |
| tt_025C_1v80 | X | B1 | (!A1&A2) | positive | 2 | 68.5 | 74.8 | 14.12 | 27.57 |
| tt_025C_1v80 | X | B1 | (!A1&A2) | positive | 10 | 89.7 | 88.9 | 14.41 | 28.08 |
| tt_025C_1v80 | X | B1 | (!A1&A2) | positive | 40 | 157.9 | 123.7 | 15.39 | 28.86 |
| tt_025C_1v80 | X | B1 | (A1&!A2) | positive | 2 | 75.2 | 75.7 | 14.12 | 27.57 |
| tt_025C_1v80 | X | B1 | (A1&!A2) | positive | 10 | 96.6 | 91.2 | 14.41 | 28.08 |
| tt_025C_1v80 | X | B1 | (A1&!A2) | positive | 40 | 165.1 | 129.7 | 15.39 | 28.86 |
| tt_025C_1v80 | X | B1 | (A1&A2) | positive | 2 | 61.1 | 74.4 | 14.12 | 27.57 |
| tt_025C_1v80 | X | B1 | (A1&A2) | positive | 10 | 81.0 | 88.5 | 14.41 | 28.08 |
| tt_025C_1v80 | X | B1 | (A1&A2) | positive | 40 | 148.5 | 123.3 | 15.39 | 28.86 |
| ss_100C_1v60 | X | A1 | - | positive | 2 | 121.8 | 225.8 | 13.85 | 29.47 |
| ss_100C_1v60 | X | A1 | - | positive | 10 | 151.2 | 253.5 | 14.07 | 29.26 |
| ss_100C_1v60 | X | A1 | - | positive | 40 | 240.6 | 318.4 | 16.39 | 29.80 |
| ss_100C_1v60 | X | A2 | - | positive | 2 | 112.6 | 210.1 | 12.49 | 27.43 |
| ss_100C_1v60 | X | A2 | - | positive | 10 | 141.7 | 237.8 | 12.92 | 27.29 |
| ss_100C_1v60 | X | A2 | - | positive | 40 | 230.4 | 302.8 | 14.63 | 27.82 |
| ss_100C_1v60 | X | B1 | (!A1&A2) | positive | 2 | 100.8 | 101.9 | 11.98 | 21.90 |
| ss_100C_1v60 | X | B1 | (!A1&A2) | positive | 10 | 129.8 | 121.1 | 12.36 | 22.56 |
| ss_100C_1v60 | X | B1 | (!A1&A2) | positive | 40 | 218.5 | 170.1 | 14.02 | 23.26 |
| ff_n40C_1v95 | X | A1 | - | positive | 2 | 58.9 | 122.9 | 18.29 | 45.91 |
| ff_n40C_1v95 | X | A1 | - | positive | 10 | 76.8 | 139.4 | 18.31 | 43.70 |
| ff_n40C_1v95 | X | A1 | - | positive | 40 | 137.4 | 177.3 | 19.14 | 42.90 |
| ff_n40C_1v95 | X | A2 | - | positive | 2 | 55.2 | 112.9 | 16.64 | 43.19 |
| ff_n40C_1v95 | X | A2 | - | positive | 10 | 73.1 | 129.4 | 16.97 | 41.00 |
| ff_n40C_1v95 | X | A2 | - | positive | 40 | 133.5 | 167.3 | 18.04 | 40.17 |
| ff_n40C_1v95 | X | B1 | (!A1&A2) | positive | 2 | 51.3 | 61.3 | 15.57 | 32.54 |
| ff_n40C_1v95 | X | B1 | (!A1&A2) | positive | 10 | 69.1 | 72.6 | 16.05 | 32.65 |
| ff_n40C_1v95 | X | B1 | (!A1&A2) | positive | 40 | 129.4 | 99.9 | 17.05 | 33.37 |
| tt_100C_1v80 | X | A1 | - | positive | 2 | 86.3 | 150.8 | 17.24 | 42.39 |
| tt_100C_1v80 | X | A1 | - | positive | 10 | 107.8 | 171.6 | 18.19 | 40.79 |
| tt_100C_1v80 | X | A1 | - | positive | 40 | 173.2 | 221.5 | 18.85 | 39.90 |
| tt_100C_1v80 | X | A2 | - | positive | 2 | 79.4 | 139.3 | 16.34 | 39.64 |
| tt_100C_1v80 | X | A2 | - | positive | 10 | 100.6 | 160.1 | 16.70 | 38.05 |
| tt_100C_1v80 | X | A2 | - | positive | 40 | 165.6 | 210.1 | 16.78 | 37.15 |
| tt_100C_1v80 | X | B1 | (!A1&A2) | positive | 2 | 71.7 | 72.4 | 15.43 | 29.81 |
| tt_100C_1v80 | X | B1 | (!A1&A2) | positive | 10 | 92.9 | 87.1 | 15.51 | 29.90 |
| tt_100C_1v80 | X | B1 | (!A1&A2) | positive | 40 | 157.8 | 124.7 | 16.59 | 30.48 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.0869 |
| ss_100C_1v60 | 5.3530 |
| ff_n40C_1v95 | 0.3597 |
| tt_100C_1v80 | 43.1751 |

## Devices (schematic netlist)

```
.subckt urow333__o21a_2 A1 A2 B1 VGND VNB VPB VPWR X
XMN0_0 nx B1 s0m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_1 s0m1 A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_2 s0m1 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMP0_0 VPWR B1 nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_1 s0n1 A2 nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_2 VPWR A1 s0n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMN1 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.95 nf=1 m=1
XMP1 VPWR nx X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
