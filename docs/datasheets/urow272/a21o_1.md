# urow272__a21o_1

![layout](img/a21o_1.svg) ![symbol](img/a21o_1.sym.svg)

Size 3.22 x 2.72 um (7 sites of urow272_site), area 8.7584 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A1 | input | signal | 3.02 |
| A2 | input | signal | 3.00 |
| B1 | input | signal | 2.99 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| X | output | signal |  |

## Function

- X = (A1&A2) | (B1)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | X | A1 | - | positive | 2 | 92.8 | 122.5 | 6.82 | 18.95 |
| tt_025C_1v80 | X | A1 | - | positive | 10 | 141.2 | 157.5 | 6.89 | 19.32 |
| tt_025C_1v80 | X | A1 | - | positive | 40 | 308.4 | 248.6 | 7.29 | 19.60 |
| tt_025C_1v80 | X | A2 | - | positive | 2 | 94.6 | 133.9 | 7.12 | 21.14 |
| tt_025C_1v80 | X | A2 | - | positive | 10 | 143.0 | 169.9 | 7.19 | 21.46 |
| tt_025C_1v80 | X | A2 | - | positive | 40 | 310.2 | 261.8 | 7.60 | 21.75 |
| tt_025C_1v80 | X | B1 | (!A1&!A2) | positive | 2 | 63.6 | 85.6 | 4.48 | 17.15 |
| tt_025C_1v80 | X | B1 | (!A1&!A2) | positive | 10 | 109.2 | 116.8 | 4.69 | 17.49 |
| tt_025C_1v80 | X | B1 | (!A1&!A2) | positive | 40 | 275.3 | 203.6 | 4.94 | 17.76 |
| tt_025C_1v80 | X | B1 | (!A1&A2) | positive | 2 | 63.9 | 101.3 | 4.48 | 17.15 |
| tt_025C_1v80 | X | B1 | (!A1&A2) | positive | 10 | 109.4 | 136.3 | 4.69 | 17.49 |
| tt_025C_1v80 | X | B1 | (!A1&A2) | positive | 40 | 275.5 | 227.4 | 4.94 | 17.76 |
| tt_025C_1v80 | X | B1 | (A1&!A2) | positive | 2 | 67.3 | 114.7 | 4.48 | 17.15 |
| tt_025C_1v80 | X | B1 | (A1&!A2) | positive | 10 | 113.2 | 150.6 | 4.69 | 17.49 |
| tt_025C_1v80 | X | B1 | (A1&!A2) | positive | 40 | 279.3 | 242.5 | 4.94 | 17.76 |
| ss_100C_1v60 | X | A1 | - | positive | 2 | 146.0 | 175.4 | 5.91 | 15.48 |
| ss_100C_1v60 | X | A1 | - | positive | 10 | 211.0 | 226.2 | 6.13 | 15.78 |
| ss_100C_1v60 | X | A1 | - | positive | 40 | 425.9 | 361.7 | 6.41 | 15.95 |
| ss_100C_1v60 | X | A2 | - | positive | 2 | 151.0 | 190.8 | 6.14 | 17.16 |
| ss_100C_1v60 | X | A2 | - | positive | 10 | 216.0 | 242.4 | 6.36 | 17.43 |
| ss_100C_1v60 | X | A2 | - | positive | 40 | 430.8 | 378.8 | 6.64 | 17.63 |
| ss_100C_1v60 | X | B1 | (!A1&!A2) | positive | 2 | 91.3 | 121.8 | 3.82 | 13.98 |
| ss_100C_1v60 | X | B1 | (!A1&!A2) | positive | 10 | 150.1 | 167.0 | 4.12 | 14.28 |
| ss_100C_1v60 | X | B1 | (!A1&!A2) | positive | 40 | 362.2 | 296.9 | 4.26 | 14.44 |
| ff_n40C_1v95 | X | A1 | - | positive | 2 | 67.7 | 96.3 | 6.77 | 21.78 |
| ff_n40C_1v95 | X | A1 | - | positive | 10 | 110.2 | 123.1 | 7.35 | 22.05 |
| ff_n40C_1v95 | X | A1 | - | positive | 40 | 262.4 | 191.0 | 7.71 | 22.23 |
| ff_n40C_1v95 | X | A2 | - | positive | 2 | 67.7 | 105.5 | 7.11 | 24.40 |
| ff_n40C_1v95 | X | A2 | - | positive | 10 | 110.3 | 133.5 | 7.73 | 24.56 |
| ff_n40C_1v95 | X | A2 | - | positive | 40 | 262.5 | 202.1 | 8.07 | 24.77 |
| ff_n40C_1v95 | X | B1 | (!A1&!A2) | positive | 2 | 49.3 | 67.8 | 4.41 | 19.81 |
| ff_n40C_1v95 | X | B1 | (!A1&!A2) | positive | 10 | 90.6 | 91.6 | 5.05 | 20.07 |
| ff_n40C_1v95 | X | B1 | (!A1&!A2) | positive | 40 | 242.2 | 155.9 | 5.32 | 20.26 |
| tt_100C_1v80 | X | A1 | - | positive | 2 | 99.1 | 118.2 | 7.49 | 20.32 |
| tt_100C_1v80 | X | A1 | - | positive | 10 | 145.9 | 155.4 | 8.76 | 20.50 |
| tt_100C_1v80 | X | A1 | - | positive | 40 | 301.5 | 255.1 | 8.09 | 20.61 |
| tt_100C_1v80 | X | A2 | - | positive | 2 | 101.3 | 128.7 | 7.77 | 22.70 |
| tt_100C_1v80 | X | A2 | - | positive | 10 | 148.1 | 166.8 | 5.71 | 22.75 |
| tt_100C_1v80 | X | A2 | - | positive | 40 | 303.7 | 267.4 | 8.42 | 22.89 |
| tt_100C_1v80 | X | B1 | (!A1&!A2) | positive | 2 | 64.8 | 82.9 | 4.58 | 18.26 |
| tt_100C_1v80 | X | B1 | (!A1&!A2) | positive | 10 | 107.4 | 116.3 | 4.04 | 18.41 |
| tt_100C_1v80 | X | B1 | (!A1&!A2) | positive | 40 | 261.4 | 211.8 | 5.32 | 18.55 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.5158 |
| ss_100C_1v60 | 2.6684 |
| ff_n40C_1v95 | 0.1908 |
| tt_100C_1v80 | 18.7460 |

## Devices (schematic netlist)

```
.subckt urow272__a21o_1 A1 A2 B1 VGND VNB VPB VPWR X
XMN0_0 nx A1 s0m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.55 nf=1 m=1
XMN0_1 s0m1 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.55 nf=1 m=1
XMN0_2 nx B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.55 nf=1 m=1
XMP0_0 s0n1 B1 nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_1 VPWR A1 s0n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_2 VPWR A2 s0n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMN1 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMP1 VPWR nx X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
