# urow272__o21a_1

![layout](img/o21a_1.svg) ![symbol](img/o21a_1.sym.svg)

Size 3.22 x 2.72 um (7 sites of urow272_site), area 8.7584 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A1 | input | signal | 2.98 |
| A2 | input | signal | 2.97 |
| B1 | input | signal | 3.02 |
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
| tt_025C_1v80 | X | A1 | - | positive | 2 | 95.8 | 136.0 | 8.25 | 20.49 |
| tt_025C_1v80 | X | A1 | - | positive | 10 | 143.8 | 172.7 | 8.97 | 20.73 |
| tt_025C_1v80 | X | A1 | - | positive | 40 | 311.1 | 265.0 | 8.81 | 20.97 |
| tt_025C_1v80 | X | A2 | - | positive | 2 | 87.1 | 123.9 | 7.30 | 18.54 |
| tt_025C_1v80 | X | A2 | - | positive | 10 | 134.7 | 160.5 | 7.31 | 18.76 |
| tt_025C_1v80 | X | A2 | - | positive | 40 | 301.6 | 252.9 | 7.36 | 19.00 |
| tt_025C_1v80 | X | B1 | (!A1&A2) | positive | 2 | 80.0 | 69.7 | 6.53 | 15.46 |
| tt_025C_1v80 | X | B1 | (!A1&A2) | positive | 10 | 127.5 | 97.1 | 7.14 | 15.79 |
| tt_025C_1v80 | X | B1 | (!A1&A2) | positive | 40 | 294.5 | 180.8 | 7.04 | 15.93 |
| tt_025C_1v80 | X | B1 | (A1&!A2) | positive | 2 | 90.4 | 72.2 | 6.53 | 15.46 |
| tt_025C_1v80 | X | B1 | (A1&!A2) | positive | 10 | 138.4 | 103.3 | 7.14 | 15.79 |
| tt_025C_1v80 | X | B1 | (A1&!A2) | positive | 40 | 305.7 | 190.1 | 7.04 | 15.93 |
| tt_025C_1v80 | X | B1 | (A1&A2) | positive | 2 | 71.6 | 69.5 | 6.53 | 15.46 |
| tt_025C_1v80 | X | B1 | (A1&A2) | positive | 10 | 117.9 | 96.8 | 7.14 | 15.79 |
| tt_025C_1v80 | X | B1 | (A1&A2) | positive | 40 | 284.7 | 180.6 | 7.04 | 15.93 |
| ss_100C_1v60 | X | A1 | - | positive | 2 | 152.0 | 193.9 | 6.03 | 16.48 |
| ss_100C_1v60 | X | A1 | - | positive | 10 | 216.4 | 246.1 | 7.63 | 16.75 |
| ss_100C_1v60 | X | A1 | - | positive | 40 | 431.1 | 383.1 | 6.94 | 16.97 |
| ss_100C_1v60 | X | A2 | - | positive | 2 | 136.2 | 177.6 | 5.56 | 14.89 |
| ss_100C_1v60 | X | A2 | - | positive | 10 | 199.7 | 229.8 | 6.19 | 15.15 |
| ss_100C_1v60 | X | A2 | - | positive | 40 | 413.5 | 366.8 | 6.08 | 15.37 |
| ss_100C_1v60 | X | B1 | (!A1&A2) | positive | 2 | 122.7 | 96.0 | 4.75 | 12.53 |
| ss_100C_1v60 | X | B1 | (!A1&A2) | positive | 10 | 186.1 | 136.0 | 6.08 | 12.79 |
| ss_100C_1v60 | X | B1 | (!A1&A2) | positive | 40 | 399.8 | 262.0 | 5.50 | 12.95 |
| ff_n40C_1v95 | X | A1 | - | positive | 2 | 68.8 | 106.6 | 8.43 | 23.61 |
| ff_n40C_1v95 | X | A1 | - | positive | 10 | 111.1 | 135.4 | 7.73 | 23.73 |
| ff_n40C_1v95 | X | A1 | - | positive | 40 | 263.1 | 204.5 | 9.60 | 24.09 |
| ff_n40C_1v95 | X | A2 | - | positive | 2 | 63.2 | 96.3 | 7.12 | 21.43 |
| ff_n40C_1v95 | X | A2 | - | positive | 10 | 105.3 | 125.1 | 6.42 | 21.54 |
| ff_n40C_1v95 | X | A2 | - | positive | 40 | 257.1 | 194.1 | 8.34 | 21.89 |
| ff_n40C_1v95 | X | B1 | (!A1&A2) | positive | 2 | 59.5 | 57.0 | 6.55 | 17.71 |
| ff_n40C_1v95 | X | B1 | (!A1&A2) | positive | 10 | 101.5 | 78.0 | 5.63 | 18.11 |
| ff_n40C_1v95 | X | B1 | (!A1&A2) | positive | 40 | 253.2 | 139.7 | 7.78 | 18.44 |
| tt_100C_1v80 | X | A1 | - | positive | 2 | 102.3 | 130.1 | 8.41 | 22.05 |
| tt_100C_1v80 | X | A1 | - | positive | 10 | 148.6 | 168.7 | 9.25 | 21.97 |
| tt_100C_1v80 | X | A1 | - | positive | 40 | 303.8 | 269.8 | 9.03 | 21.93 |
| tt_100C_1v80 | X | A2 | - | positive | 2 | 91.3 | 118.3 | 6.94 | 19.85 |
| tt_100C_1v80 | X | A2 | - | positive | 10 | 137.0 | 157.0 | 5.67 | 19.74 |
| tt_100C_1v80 | X | A2 | - | positive | 40 | 291.6 | 258.0 | 8.68 | 19.74 |
| tt_100C_1v80 | X | B1 | (!A1&A2) | positive | 2 | 83.0 | 68.0 | 6.57 | 16.32 |
| tt_100C_1v80 | X | B1 | (!A1&A2) | positive | 10 | 128.7 | 97.7 | 7.27 | 16.53 |
| tt_100C_1v80 | X | B1 | (!A1&A2) | positive | 40 | 283.2 | 190.4 | 7.07 | 16.49 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.6794 |
| ss_100C_1v60 | 3.5029 |
| ff_n40C_1v95 | 0.2281 |
| tt_100C_1v80 | 25.1058 |

## Devices (schematic netlist)

```
.subckt urow272__o21a_1 A1 A2 B1 VGND VNB VPB VPWR X
XMN0_0 nx B1 s0m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.55 nf=1 m=1
XMN0_1 s0m1 A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.55 nf=1 m=1
XMN0_2 s0m1 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.55 nf=1 m=1
XMP0_0 VPWR B1 nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_1 s0n1 A2 nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_2 VPWR A1 s0n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMN1 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMP1 VPWR nx X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
