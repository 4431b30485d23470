# urow272__a21o_2

![layout](img/a21o_2.svg) ![symbol](img/a21o_2.sym.svg)

Size 3.68 x 2.72 um (8 sites of urow272_site), area 10.0096 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A1 | input | signal | 3.23 |
| A2 | input | signal | 3.21 |
| B1 | input | signal | 3.22 |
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
| tt_025C_1v80 | X | A1 | - | positive | 2 | 87.3 | 142.8 | 11.87 | 25.10 |
| tt_025C_1v80 | X | A1 | - | positive | 10 | 115.0 | 168.0 | 11.97 | 24.99 |
| tt_025C_1v80 | X | A1 | - | positive | 40 | 201.2 | 227.8 | 12.62 | 25.60 |
| tt_025C_1v80 | X | A2 | - | positive | 2 | 89.2 | 155.6 | 12.12 | 27.85 |
| tt_025C_1v80 | X | A2 | - | positive | 10 | 116.8 | 181.8 | 12.30 | 27.58 |
| tt_025C_1v80 | X | A2 | - | positive | 40 | 203.1 | 242.9 | 12.96 | 28.10 |
| tt_025C_1v80 | X | B1 | (!A1&!A2) | positive | 2 | 59.7 | 99.4 | 9.27 | 23.33 |
| tt_025C_1v80 | X | B1 | (!A1&!A2) | positive | 10 | 83.8 | 121.6 | 9.80 | 23.29 |
| tt_025C_1v80 | X | B1 | (!A1&!A2) | positive | 40 | 167.7 | 175.4 | 10.55 | 23.87 |
| tt_025C_1v80 | X | B1 | (!A1&A2) | positive | 2 | 59.9 | 121.3 | 9.27 | 23.33 |
| tt_025C_1v80 | X | B1 | (!A1&A2) | positive | 10 | 84.0 | 146.5 | 9.80 | 23.29 |
| tt_025C_1v80 | X | B1 | (!A1&A2) | positive | 40 | 167.9 | 206.3 | 10.55 | 23.87 |
| tt_025C_1v80 | X | B1 | (A1&!A2) | positive | 2 | 62.9 | 136.6 | 9.27 | 23.33 |
| tt_025C_1v80 | X | B1 | (A1&!A2) | positive | 10 | 87.6 | 162.8 | 9.80 | 23.29 |
| tt_025C_1v80 | X | B1 | (A1&!A2) | positive | 40 | 171.7 | 223.8 | 10.55 | 23.87 |
| ss_100C_1v60 | X | A1 | - | positive | 2 | 135.6 | 204.6 | 9.92 | 19.91 |
| ss_100C_1v60 | X | A1 | - | positive | 10 | 174.4 | 240.6 | 10.16 | 20.11 |
| ss_100C_1v60 | X | A1 | - | positive | 40 | 287.4 | 327.4 | 10.66 | 20.70 |
| ss_100C_1v60 | X | A2 | - | positive | 2 | 140.4 | 222.8 | 10.18 | 21.98 |
| ss_100C_1v60 | X | A2 | - | positive | 10 | 179.2 | 259.4 | 10.42 | 22.10 |
| ss_100C_1v60 | X | A2 | - | positive | 40 | 292.1 | 347.2 | 10.91 | 22.65 |
| ss_100C_1v60 | X | B1 | (!A1&!A2) | positive | 2 | 85.2 | 141.7 | 7.75 | 18.49 |
| ss_100C_1v60 | X | B1 | (!A1&!A2) | positive | 10 | 117.2 | 173.2 | 8.23 | 18.71 |
| ss_100C_1v60 | X | B1 | (!A1&!A2) | positive | 40 | 224.7 | 251.7 | 8.75 | 19.29 |
| ff_n40C_1v95 | X | A1 | - | positive | 2 | 63.6 | 112.8 | 12.93 | 30.00 |
| ff_n40C_1v95 | X | A1 | - | positive | 10 | 86.8 | 132.2 | 13.15 | 29.02 |
| ff_n40C_1v95 | X | A1 | - | positive | 40 | 164.0 | 177.9 | 13.86 | 29.33 |
| ff_n40C_1v95 | X | A2 | - | positive | 2 | 63.9 | 122.6 | 13.31 | 33.53 |
| ff_n40C_1v95 | X | A2 | - | positive | 10 | 87.0 | 143.2 | 13.52 | 32.21 |
| ff_n40C_1v95 | X | A2 | - | positive | 40 | 164.4 | 190.4 | 14.26 | 32.31 |
| ff_n40C_1v95 | X | B1 | (!A1&!A2) | positive | 2 | 46.1 | 78.9 | 10.34 | 28.00 |
| ff_n40C_1v95 | X | B1 | (!A1&!A2) | positive | 10 | 67.4 | 96.2 | 10.86 | 27.15 |
| ff_n40C_1v95 | X | B1 | (!A1&!A2) | positive | 40 | 143.9 | 137.2 | 11.76 | 27.46 |
| tt_100C_1v80 | X | A1 | - | positive | 2 | 93.6 | 137.0 | 13.10 | 27.98 |
| tt_100C_1v80 | X | A1 | - | positive | 10 | 121.3 | 162.6 | 11.97 | 27.21 |
| tt_100C_1v80 | X | A1 | - | positive | 40 | 203.0 | 226.4 | 12.35 | 27.20 |
| tt_100C_1v80 | X | A2 | - | positive | 2 | 95.8 | 148.8 | 13.44 | 31.12 |
| tt_100C_1v80 | X | A2 | - | positive | 10 | 123.4 | 175.4 | 13.98 | 30.10 |
| tt_100C_1v80 | X | A2 | - | positive | 40 | 205.1 | 240.3 | 13.28 | 29.92 |
| tt_100C_1v80 | X | B1 | (!A1&!A2) | positive | 2 | 61.4 | 95.5 | 9.76 | 25.86 |
| tt_100C_1v80 | X | B1 | (!A1&!A2) | positive | 10 | 84.6 | 118.3 | 9.75 | 25.20 |
| tt_100C_1v80 | X | B1 | (!A1&!A2) | positive | 40 | 162.6 | 176.2 | 10.23 | 25.22 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.7275 |
| ss_100C_1v60 | 3.7570 |
| ff_n40C_1v95 | 0.2573 |
| tt_100C_1v80 | 26.6413 |

## Devices (schematic netlist)

```
.subckt urow272__a21o_2 A1 A2 B1 VGND VNB VPB VPWR X
XMN0_0 nx A1 s0m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_1 s0m1 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_2 nx B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMP0_0 s0n1 B1 nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_1 VPWR A1 s0n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_2 VPWR A2 s0n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMN1 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.3 nf=1 m=1
XMP1 VPWR nx X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
