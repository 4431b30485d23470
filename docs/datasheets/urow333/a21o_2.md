# urow333__a21o_2

![layout](img/a21o_2.svg) ![symbol](img/a21o_2.sym.svg)

Size 3.84 x 3.33 um (8 sites of urow333_site), area 12.7872 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A1 | input | signal | 4.24 |
| A2 | input | signal | 4.14 |
| B1 | input | signal | 4.22 |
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
| tt_025C_1v80 | X | A1 | - | positive | 2 | 77.6 | 140.5 | 14.92 | 33.70 |
| tt_025C_1v80 | X | A1 | - | positive | 10 | 99.3 | 159.7 | 15.53 | 33.29 |
| tt_025C_1v80 | X | A1 | - | positive | 40 | 168.1 | 205.1 | 16.47 | 33.82 |
| tt_025C_1v80 | X | A2 | - | positive | 2 | 79.5 | 155.8 | 15.80 | 38.05 |
| tt_025C_1v80 | X | A2 | - | positive | 10 | 101.2 | 176.2 | 15.95 | 37.39 |
| tt_025C_1v80 | X | A2 | - | positive | 40 | 170.1 | 223.1 | 16.90 | 37.73 |
| tt_025C_1v80 | X | B1 | (!A1&!A2) | positive | 2 | 54.5 | 96.8 | 11.94 | 31.74 |
| tt_025C_1v80 | X | B1 | (!A1&!A2) | positive | 10 | 73.6 | 113.6 | 12.63 | 31.40 |
| tt_025C_1v80 | X | B1 | (!A1&!A2) | positive | 40 | 140.7 | 153.8 | 13.76 | 31.93 |
| tt_025C_1v80 | X | B1 | (!A1&A2) | positive | 2 | 54.7 | 118.4 | 11.94 | 31.74 |
| tt_025C_1v80 | X | B1 | (!A1&A2) | positive | 10 | 73.8 | 137.6 | 12.63 | 31.40 |
| tt_025C_1v80 | X | B1 | (!A1&A2) | positive | 40 | 140.9 | 182.9 | 13.76 | 31.93 |
| tt_025C_1v80 | X | B1 | (A1&!A2) | positive | 2 | 57.7 | 136.4 | 11.94 | 31.74 |
| tt_025C_1v80 | X | B1 | (A1&!A2) | positive | 10 | 77.4 | 156.8 | 12.63 | 31.40 |
| tt_025C_1v80 | X | B1 | (A1&!A2) | positive | 40 | 144.6 | 203.6 | 13.76 | 31.93 |
| ss_100C_1v60 | X | A1 | - | positive | 2 | 116.4 | 200.0 | 13.28 | 26.61 |
| ss_100C_1v60 | X | A1 | - | positive | 10 | 146.2 | 226.7 | 13.26 | 26.76 |
| ss_100C_1v60 | X | A1 | - | positive | 40 | 236.2 | 290.2 | 13.97 | 27.40 |
| ss_100C_1v60 | X | A2 | - | positive | 2 | 120.8 | 221.9 | 13.61 | 29.87 |
| ss_100C_1v60 | X | A2 | - | positive | 10 | 150.7 | 249.4 | 13.58 | 29.89 |
| ss_100C_1v60 | X | A2 | - | positive | 40 | 240.6 | 314.1 | 14.30 | 30.46 |
| ss_100C_1v60 | X | B1 | (!A1&!A2) | positive | 2 | 75.8 | 136.9 | 10.34 | 25.02 |
| ss_100C_1v60 | X | B1 | (!A1&!A2) | positive | 10 | 101.0 | 160.0 | 10.68 | 25.21 |
| ss_100C_1v60 | X | B1 | (!A1&!A2) | positive | 40 | 186.9 | 216.4 | 11.46 | 25.84 |
| ff_n40C_1v95 | X | A1 | - | positive | 2 | 57.4 | 110.2 | 16.98 | 40.70 |
| ff_n40C_1v95 | X | A1 | - | positive | 10 | 75.5 | 125.1 | 16.94 | 39.07 |
| ff_n40C_1v95 | X | A1 | - | positive | 40 | 136.2 | 160.4 | 18.49 | 38.94 |
| ff_n40C_1v95 | X | A2 | - | positive | 2 | 58.0 | 121.8 | 16.93 | 46.26 |
| ff_n40C_1v95 | X | A2 | - | positive | 10 | 76.1 | 137.8 | 17.23 | 44.20 |
| ff_n40C_1v95 | X | A2 | - | positive | 40 | 136.8 | 175.0 | 19.01 | 43.60 |
| ff_n40C_1v95 | X | B1 | (!A1&!A2) | positive | 2 | 42.3 | 76.5 | 13.16 | 38.52 |
| ff_n40C_1v95 | X | B1 | (!A1&!A2) | positive | 10 | 58.9 | 89.7 | 14.01 | 37.04 |
| ff_n40C_1v95 | X | B1 | (!A1&!A2) | positive | 40 | 118.9 | 121.0 | 15.65 | 36.92 |
| tt_100C_1v80 | X | A1 | - | positive | 2 | 83.2 | 135.1 | 16.83 | 37.70 |
| tt_100C_1v80 | X | A1 | - | positive | 10 | 104.9 | 154.4 | 16.89 | 36.54 |
| tt_100C_1v80 | X | A1 | - | positive | 40 | 170.7 | 202.4 | 17.52 | 36.14 |
| tt_100C_1v80 | X | A2 | - | positive | 2 | 85.4 | 149.2 | 17.25 | 42.65 |
| tt_100C_1v80 | X | A2 | - | positive | 10 | 107.1 | 169.6 | 17.28 | 41.18 |
| tt_100C_1v80 | X | A2 | - | positive | 40 | 172.9 | 219.0 | 17.93 | 40.41 |
| tt_100C_1v80 | X | B1 | (!A1&!A2) | positive | 2 | 56.1 | 93.1 | 12.63 | 35.31 |
| tt_100C_1v80 | X | B1 | (!A1&!A2) | positive | 10 | 74.5 | 110.2 | 13.20 | 34.26 |
| tt_100C_1v80 | X | B1 | (!A1&!A2) | positive | 40 | 137.5 | 153.1 | 14.22 | 33.92 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.7778 |
| ss_100C_1v60 | 3.8135 |
| ff_n40C_1v95 | 0.2831 |
| tt_100C_1v80 | 30.1748 |

## Devices (schematic netlist)

```
.subckt urow333__a21o_2 A1 A2 B1 VGND VNB VPB VPWR X
XMN0_0 nx A1 s0m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_1 s0m1 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_2 nx B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMP0_0 s0n1 B1 nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_1 VPWR A1 s0n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_2 VPWR A2 s0n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMN1 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.95 nf=1 m=1
XMP1 VPWR nx X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
