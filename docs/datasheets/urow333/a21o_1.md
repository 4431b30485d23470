# urow333__a21o_1

![layout](img/a21o_1.svg) ![symbol](img/a21o_1.sym.svg)

Size 3.36 x 3.33 um (7 sites of urow333_site), area 11.1888 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A1 | input | signal | 4.00 |
| A2 | input | signal | 3.92 |
| B1 | input | signal | 3.97 |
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
| tt_025C_1v80 | X | A1 | - | positive | 2 | 80.4 | 117.0 | 8.37 | 24.60 |
| tt_025C_1v80 | X | A1 | - | positive | 10 | 118.8 | 143.1 | 9.19 | 25.02 |
| tt_025C_1v80 | X | A1 | - | positive | 40 | 252.1 | 207.5 | 9.37 | 25.28 |
| tt_025C_1v80 | X | A2 | - | positive | 2 | 82.2 | 130.8 | 8.75 | 28.02 |
| tt_025C_1v80 | X | A2 | - | positive | 10 | 120.7 | 158.1 | 9.48 | 28.34 |
| tt_025C_1v80 | X | A2 | - | positive | 40 | 253.9 | 223.4 | 9.76 | 28.63 |
| tt_025C_1v80 | X | B1 | (!A1&!A2) | positive | 2 | 56.7 | 80.5 | 5.21 | 22.58 |
| tt_025C_1v80 | X | B1 | (!A1&!A2) | positive | 10 | 93.1 | 103.4 | 6.24 | 22.97 |
| tt_025C_1v80 | X | B1 | (!A1&!A2) | positive | 40 | 225.6 | 163.4 | 6.22 | 23.23 |
| tt_025C_1v80 | X | B1 | (!A1&A2) | positive | 2 | 56.9 | 95.3 | 5.21 | 22.58 |
| tt_025C_1v80 | X | B1 | (!A1&A2) | positive | 10 | 93.3 | 121.4 | 6.24 | 22.97 |
| tt_025C_1v80 | X | B1 | (!A1&A2) | positive | 40 | 225.8 | 185.8 | 6.22 | 23.23 |
| tt_025C_1v80 | X | B1 | (A1&!A2) | positive | 2 | 60.3 | 111.2 | 5.21 | 22.58 |
| tt_025C_1v80 | X | B1 | (A1&!A2) | positive | 10 | 97.1 | 138.5 | 6.24 | 22.97 |
| tt_025C_1v80 | X | B1 | (A1&!A2) | positive | 40 | 229.6 | 203.8 | 6.22 | 23.23 |
| ss_100C_1v60 | X | A1 | - | positive | 2 | 121.5 | 165.9 | 7.56 | 20.05 |
| ss_100C_1v60 | X | A1 | - | positive | 10 | 172.6 | 202.6 | 7.82 | 20.27 |
| ss_100C_1v60 | X | A1 | - | positive | 40 | 343.7 | 294.7 | 8.26 | 20.65 |
| ss_100C_1v60 | X | A2 | - | positive | 2 | 126.0 | 184.7 | 7.86 | 22.70 |
| ss_100C_1v60 | X | A2 | - | positive | 10 | 177.1 | 222.3 | 8.12 | 22.89 |
| ss_100C_1v60 | X | A2 | - | positive | 40 | 348.3 | 315.4 | 8.54 | 23.28 |
| ss_100C_1v60 | X | B1 | (!A1&!A2) | positive | 2 | 79.3 | 112.9 | 4.71 | 18.36 |
| ss_100C_1v60 | X | B1 | (!A1&!A2) | positive | 10 | 126.2 | 145.1 | 5.09 | 18.57 |
| ss_100C_1v60 | X | B1 | (!A1&!A2) | positive | 40 | 295.2 | 231.2 | 5.35 | 18.94 |
| ff_n40C_1v95 | X | A1 | - | positive | 2 | 59.5 | 91.7 | 8.52 | 28.24 |
| ff_n40C_1v95 | X | A1 | - | positive | 10 | 92.8 | 112.0 | 9.11 | 28.47 |
| ff_n40C_1v95 | X | A1 | - | positive | 40 | 212.0 | 161.1 | 10.12 | 28.70 |
| ff_n40C_1v95 | X | A2 | - | positive | 2 | 60.0 | 102.4 | 8.96 | 32.39 |
| ff_n40C_1v95 | X | A2 | - | positive | 10 | 93.3 | 124.1 | 9.56 | 32.41 |
| ff_n40C_1v95 | X | A2 | - | positive | 40 | 212.5 | 174.2 | 10.56 | 32.65 |
| ff_n40C_1v95 | X | B1 | (!A1&!A2) | positive | 2 | 43.9 | 63.7 | 5.31 | 26.10 |
| ff_n40C_1v95 | X | B1 | (!A1&!A2) | positive | 10 | 76.3 | 81.6 | 6.07 | 26.30 |
| ff_n40C_1v95 | X | B1 | (!A1&!A2) | positive | 40 | 195.2 | 127.1 | 6.93 | 26.54 |
| tt_100C_1v80 | X | A1 | - | positive | 2 | 85.9 | 112.9 | 9.61 | 26.34 |
| tt_100C_1v80 | X | A1 | - | positive | 10 | 123.2 | 140.5 | 9.69 | 26.41 |
| tt_100C_1v80 | X | A1 | - | positive | 40 | 248.5 | 210.7 | 10.32 | 26.62 |
| tt_100C_1v80 | X | A2 | - | positive | 2 | 88.0 | 125.6 | 9.61 | 30.07 |
| tt_100C_1v80 | X | A2 | - | positive | 10 | 125.4 | 154.3 | 9.98 | 29.97 |
| tt_100C_1v80 | X | A2 | - | positive | 40 | 250.6 | 225.5 | 10.03 | 30.16 |
| tt_100C_1v80 | X | B1 | (!A1&!A2) | positive | 2 | 57.8 | 77.8 | 5.83 | 24.01 |
| tt_100C_1v80 | X | B1 | (!A1&!A2) | positive | 10 | 92.1 | 102.2 | 6.14 | 24.07 |
| tt_100C_1v80 | X | B1 | (!A1&!A2) | positive | 40 | 215.9 | 168.0 | 6.62 | 24.28 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.5502 |
| ss_100C_1v60 | 2.7031 |
| ff_n40C_1v95 | 0.2083 |
| tt_100C_1v80 | 21.2049 |

## Devices (schematic netlist)

```
.subckt urow333__a21o_1 A1 A2 B1 VGND VNB VPB VPWR X
XMN0_0 nx A1 s0m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.825 nf=1 m=1
XMN0_1 s0m1 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.825 nf=1 m=1
XMN0_2 nx B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.825 nf=1 m=1
XMP0_0 s0n1 B1 nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_1 VPWR A1 s0n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_2 VPWR A2 s0n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMN1 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMP1 VPWR nx X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
