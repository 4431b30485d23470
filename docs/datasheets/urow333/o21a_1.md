# urow333__o21a_1

![layout](img/o21a_1.svg) ![symbol](img/o21a_1.sym.svg)

Size 3.36 x 3.33 um (7 sites of urow333_site), area 11.1888 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A1 | input | signal | 3.94 |
| A2 | input | signal | 3.99 |
| B1 | input | signal | 4.03 |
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
| tt_025C_1v80 | X | A1 | - | positive | 2 | 83.5 | 133.2 | 10.08 | 27.47 |
| tt_025C_1v80 | X | A1 | - | positive | 10 | 121.6 | 161.1 | 10.51 | 27.64 |
| tt_025C_1v80 | X | A1 | - | positive | 40 | 254.8 | 226.9 | 10.81 | 27.97 |
| tt_025C_1v80 | X | A2 | - | positive | 2 | 76.8 | 121.4 | 8.17 | 25.03 |
| tt_025C_1v80 | X | A2 | - | positive | 10 | 114.6 | 149.3 | 8.96 | 25.19 |
| tt_025C_1v80 | X | A2 | - | positive | 40 | 247.5 | 215.1 | 9.17 | 25.52 |
| tt_025C_1v80 | X | B1 | (!A1&A2) | positive | 2 | 69.8 | 65.0 | 7.74 | 19.91 |
| tt_025C_1v80 | X | B1 | (!A1&A2) | positive | 10 | 107.5 | 84.7 | 8.12 | 20.27 |
| tt_025C_1v80 | X | B1 | (!A1&A2) | positive | 40 | 240.3 | 141.1 | 8.68 | 20.57 |
| tt_025C_1v80 | X | B1 | (A1&!A2) | positive | 2 | 77.9 | 66.8 | 7.74 | 19.91 |
| tt_025C_1v80 | X | B1 | (A1&!A2) | positive | 10 | 116.0 | 89.4 | 8.12 | 20.27 |
| tt_025C_1v80 | X | B1 | (A1&!A2) | positive | 40 | 249.1 | 149.4 | 8.68 | 20.57 |
| tt_025C_1v80 | X | B1 | (A1&A2) | positive | 2 | 62.9 | 64.7 | 7.74 | 19.91 |
| tt_025C_1v80 | X | B1 | (A1&A2) | positive | 10 | 99.8 | 84.5 | 8.12 | 20.27 |
| tt_025C_1v80 | X | B1 | (A1&A2) | positive | 40 | 232.5 | 140.8 | 8.68 | 20.57 |
| ss_100C_1v60 | X | A1 | - | positive | 2 | 127.3 | 188.4 | 8.45 | 22.06 |
| ss_100C_1v60 | X | A1 | - | positive | 10 | 177.7 | 226.5 | 9.26 | 22.40 |
| ss_100C_1v60 | X | A1 | - | positive | 40 | 348.3 | 320.0 | 9.47 | 22.48 |
| ss_100C_1v60 | X | A2 | - | positive | 2 | 115.8 | 172.6 | 7.03 | 20.08 |
| ss_100C_1v60 | X | A2 | - | positive | 10 | 165.6 | 210.7 | 7.39 | 20.42 |
| ss_100C_1v60 | X | A2 | - | positive | 40 | 335.4 | 304.3 | 7.83 | 20.52 |
| ss_100C_1v60 | X | B1 | (!A1&A2) | positive | 2 | 103.1 | 88.0 | 6.58 | 16.04 |
| ss_100C_1v60 | X | B1 | (!A1&A2) | positive | 10 | 152.9 | 115.7 | 7.98 | 16.52 |
| ss_100C_1v60 | X | B1 | (!A1&A2) | positive | 40 | 322.7 | 197.0 | 7.98 | 16.49 |
| ff_n40C_1v95 | X | A1 | - | positive | 2 | 61.1 | 103.7 | 10.85 | 31.84 |
| ff_n40C_1v95 | X | A1 | - | positive | 10 | 94.2 | 126.1 | 10.99 | 31.74 |
| ff_n40C_1v95 | X | A1 | - | positive | 40 | 213.3 | 176.8 | 11.26 | 32.02 |
| ff_n40C_1v95 | X | A2 | - | positive | 2 | 56.6 | 93.7 | 8.85 | 29.12 |
| ff_n40C_1v95 | X | A2 | - | positive | 10 | 89.6 | 116.1 | 9.51 | 29.01 |
| ff_n40C_1v95 | X | A2 | - | positive | 40 | 208.6 | 166.8 | 9.61 | 29.29 |
| ff_n40C_1v95 | X | B1 | (!A1&A2) | positive | 2 | 52.3 | 53.1 | 8.05 | 22.95 |
| ff_n40C_1v95 | X | B1 | (!A1&A2) | positive | 10 | 85.3 | 68.7 | 8.69 | 23.41 |
| ff_n40C_1v95 | X | B1 | (!A1&A2) | positive | 40 | 204.3 | 111.3 | 8.81 | 23.67 |
| tt_100C_1v80 | X | A1 | - | positive | 2 | 89.1 | 127.2 | 10.32 | 29.63 |
| tt_100C_1v80 | X | A1 | - | positive | 10 | 126.1 | 156.4 | 12.64 | 29.48 |
| tt_100C_1v80 | X | A1 | - | positive | 40 | 250.8 | 228.2 | 12.50 | 29.75 |
| tt_100C_1v80 | X | A2 | - | positive | 2 | 80.6 | 115.7 | 8.35 | 26.87 |
| tt_100C_1v80 | X | A2 | - | positive | 10 | 117.1 | 145.0 | 8.53 | 26.70 |
| tt_100C_1v80 | X | A2 | - | positive | 40 | 241.4 | 216.7 | 9.42 | 26.97 |
| tt_100C_1v80 | X | B1 | (!A1&A2) | positive | 2 | 72.5 | 63.3 | 7.85 | 21.01 |
| tt_100C_1v80 | X | B1 | (!A1&A2) | positive | 10 | 109.0 | 84.6 | 8.82 | 21.35 |
| tt_100C_1v80 | X | B1 | (!A1&A2) | positive | 40 | 233.4 | 146.9 | 9.48 | 21.70 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.7263 |
| ss_100C_1v60 | 3.5430 |
| ff_n40C_1v95 | 0.2531 |
| tt_100C_1v80 | 28.4006 |

## Devices (schematic netlist)

```
.subckt urow333__o21a_1 A1 A2 B1 VGND VNB VPB VPWR X
XMN0_0 nx B1 s0m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.825 nf=1 m=1
XMN0_1 s0m1 A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.825 nf=1 m=1
XMN0_2 s0m1 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.825 nf=1 m=1
XMP0_0 VPWR B1 nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_1 s0n1 A2 nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_2 VPWR A1 s0n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMN1 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMP1 VPWR nx X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
