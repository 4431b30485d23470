# urow272__o21a_2

![layout](img/o21a_2.svg) ![symbol](img/o21a_2.sym.svg)

Size 3.68 x 2.72 um (8 sites of urow272_site), area 10.0096 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A1 | input | signal | 3.01 |
| A2 | input | signal | 3.02 |
| B1 | input | signal | 3.07 |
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
| tt_025C_1v80 | X | A1 | - | positive | 2 | 90.2 | 157.5 | 12.89 | 27.13 |
| tt_025C_1v80 | X | A1 | - | positive | 10 | 117.6 | 184.2 | 12.81 | 26.82 |
| tt_025C_1v80 | X | A1 | - | positive | 40 | 203.4 | 245.7 | 13.01 | 27.26 |
| tt_025C_1v80 | X | A2 | - | positive | 2 | 83.2 | 145.4 | 11.68 | 25.18 |
| tt_025C_1v80 | X | A2 | - | positive | 10 | 110.3 | 172.1 | 11.57 | 24.87 |
| tt_025C_1v80 | X | A2 | - | positive | 40 | 195.8 | 233.6 | 11.84 | 25.30 |
| tt_025C_1v80 | X | B1 | (!A1&A2) | positive | 2 | 76.5 | 77.4 | 11.02 | 20.69 |
| tt_025C_1v80 | X | B1 | (!A1&A2) | positive | 10 | 103.5 | 96.2 | 11.06 | 21.17 |
| tt_025C_1v80 | X | B1 | (!A1&A2) | positive | 40 | 189.0 | 144.2 | 11.13 | 21.80 |
| tt_025C_1v80 | X | B1 | (A1&!A2) | positive | 2 | 85.0 | 78.7 | 11.02 | 20.69 |
| tt_025C_1v80 | X | B1 | (A1&!A2) | positive | 10 | 112.4 | 99.5 | 11.06 | 21.17 |
| tt_025C_1v80 | X | B1 | (A1&!A2) | positive | 40 | 198.3 | 151.8 | 11.13 | 21.80 |
| tt_025C_1v80 | X | B1 | (A1&A2) | positive | 2 | 67.7 | 77.1 | 11.02 | 20.69 |
| tt_025C_1v80 | X | B1 | (A1&A2) | positive | 10 | 93.1 | 95.9 | 11.06 | 21.17 |
| tt_025C_1v80 | X | B1 | (A1&A2) | positive | 40 | 177.6 | 143.9 | 11.13 | 21.80 |
| ss_100C_1v60 | X | A1 | - | positive | 2 | 141.2 | 225.7 | 10.91 | 21.37 |
| ss_100C_1v60 | X | A1 | - | positive | 10 | 179.5 | 262.7 | 10.70 | 21.50 |
| ss_100C_1v60 | X | A1 | - | positive | 40 | 291.9 | 350.8 | 11.63 | 21.90 |
| ss_100C_1v60 | X | A2 | - | positive | 2 | 128.9 | 209.5 | 9.96 | 19.71 |
| ss_100C_1v60 | X | A2 | - | positive | 10 | 166.6 | 246.5 | 9.35 | 19.94 |
| ss_100C_1v60 | X | A2 | - | positive | 40 | 278.1 | 334.6 | 10.63 | 20.30 |
| ss_100C_1v60 | X | B1 | (!A1&A2) | positive | 2 | 116.4 | 106.6 | 9.42 | 16.65 |
| ss_100C_1v60 | X | B1 | (!A1&A2) | positive | 10 | 154.1 | 133.1 | 9.45 | 17.18 |
| ss_100C_1v60 | X | B1 | (!A1&A2) | positive | 40 | 265.6 | 203.7 | 10.22 | 17.57 |
| ff_n40C_1v95 | X | A1 | - | positive | 2 | 64.7 | 123.5 | 14.53 | 32.95 |
| ff_n40C_1v95 | X | A1 | - | positive | 10 | 87.7 | 144.6 | 14.77 | 31.44 |
| ff_n40C_1v95 | X | A1 | - | positive | 40 | 165.0 | 192.5 | 15.98 | 31.41 |
| ff_n40C_1v95 | X | A2 | - | positive | 2 | 60.2 | 113.2 | 12.62 | 30.78 |
| ff_n40C_1v95 | X | A2 | - | positive | 10 | 83.1 | 134.3 | 13.56 | 29.27 |
| ff_n40C_1v95 | X | A2 | - | positive | 40 | 160.1 | 182.2 | 15.01 | 29.22 |
| ff_n40C_1v95 | X | B1 | (!A1&A2) | positive | 2 | 56.6 | 63.8 | 12.29 | 24.24 |
| ff_n40C_1v95 | X | B1 | (!A1&A2) | positive | 10 | 79.4 | 78.7 | 12.97 | 24.46 |
| ff_n40C_1v95 | X | B1 | (!A1&A2) | positive | 40 | 156.4 | 115.2 | 14.31 | 25.09 |
| tt_100C_1v80 | X | A1 | - | positive | 2 | 96.7 | 150.0 | 13.66 | 30.55 |
| tt_100C_1v80 | X | A1 | - | positive | 10 | 123.9 | 176.9 | 13.98 | 29.45 |
| tt_100C_1v80 | X | A1 | - | positive | 40 | 205.2 | 242.3 | 15.61 | 28.49 |
| tt_100C_1v80 | X | A2 | - | positive | 2 | 87.9 | 138.3 | 12.07 | 28.36 |
| tt_100C_1v80 | X | A2 | - | positive | 10 | 114.7 | 165.2 | 10.98 | 27.24 |
| tt_100C_1v80 | X | A2 | - | positive | 40 | 195.5 | 230.7 | 14.37 | 26.32 |
| tt_100C_1v80 | X | B1 | (!A1&A2) | positive | 2 | 80.1 | 74.8 | 11.73 | 22.31 |
| tt_100C_1v80 | X | B1 | (!A1&A2) | positive | 10 | 106.9 | 94.5 | 11.48 | 22.50 |
| tt_100C_1v80 | X | B1 | (!A1&A2) | positive | 40 | 187.5 | 146.8 | 13.37 | 22.24 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.0147 |
| ss_100C_1v60 | 5.2900 |
| ff_n40C_1v95 | 0.3211 |
| tt_100C_1v80 | 38.1515 |

## Devices (schematic netlist)

```
.subckt urow272__o21a_2 A1 A2 B1 VGND VNB VPB VPWR X
XMN0_0 nx B1 s0m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_1 s0m1 A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_2 s0m1 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMP0_0 VPWR B1 nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_1 s0n1 A2 nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_2 VPWR A1 s0n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMN1 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.3 nf=1 m=1
XMP1 VPWR nx X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
