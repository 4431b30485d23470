# urow333__and3_2

![layout](img/and3_2.svg) ![symbol](img/and3_2.sym.svg)

Size 3.84 x 3.33 um (8 sites of urow333_site), area 12.7872 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 4.21 |
| B | input | signal | 4.13 |
| C | input | signal | 4.16 |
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
| tt_025C_1v80 | X | A | - | positive | 2 | 83.7 | 76.2 | 14.08 | 27.22 |
| tt_025C_1v80 | X | A | - | positive | 10 | 107.4 | 90.5 | 14.01 | 27.80 |
| tt_025C_1v80 | X | A | - | positive | 40 | 178.0 | 125.6 | 15.87 | 28.54 |
| tt_025C_1v80 | X | B | - | positive | 2 | 89.8 | 84.9 | 14.55 | 31.77 |
| tt_025C_1v80 | X | B | - | positive | 10 | 113.6 | 99.8 | 14.53 | 32.21 |
| tt_025C_1v80 | X | B | - | positive | 40 | 184.1 | 135.6 | 16.32 | 32.98 |
| tt_025C_1v80 | X | C | - | positive | 2 | 92.3 | 91.9 | 14.44 | 35.98 |
| tt_025C_1v80 | X | C | - | positive | 10 | 116.1 | 107.3 | 14.65 | 36.29 |
| tt_025C_1v80 | X | C | - | positive | 40 | 186.7 | 143.9 | 16.05 | 37.03 |
| ss_100C_1v60 | X | A | - | positive | 2 | 128.1 | 103.9 | 11.62 | 21.72 |
| ss_100C_1v60 | X | A | - | positive | 10 | 161.6 | 123.3 | 12.24 | 22.43 |
| ss_100C_1v60 | X | A | - | positive | 40 | 255.4 | 172.7 | 12.42 | 22.94 |
| ss_100C_1v60 | X | B | - | positive | 2 | 140.0 | 115.9 | 12.01 | 25.32 |
| ss_100C_1v60 | X | B | - | positive | 10 | 173.4 | 135.8 | 12.63 | 25.63 |
| ss_100C_1v60 | X | B | - | positive | 40 | 267.3 | 185.8 | 11.88 | 26.51 |
| ss_100C_1v60 | X | C | - | positive | 2 | 145.4 | 125.1 | 11.99 | 28.57 |
| ss_100C_1v60 | X | C | - | positive | 10 | 178.8 | 145.5 | 12.60 | 28.90 |
| ss_100C_1v60 | X | C | - | positive | 40 | 272.6 | 196.3 | 13.07 | 29.74 |
| ff_n40C_1v95 | X | A | - | positive | 2 | 60.9 | 62.4 | 15.41 | 32.27 |
| ff_n40C_1v95 | X | A | - | positive | 10 | 80.3 | 73.9 | 15.41 | 32.38 |
| ff_n40C_1v95 | X | A | - | positive | 40 | 141.7 | 101.4 | 15.29 | 33.07 |
| ff_n40C_1v95 | X | B | - | positive | 2 | 64.2 | 69.2 | 15.99 | 37.65 |
| ff_n40C_1v95 | X | B | - | positive | 10 | 83.6 | 81.4 | 16.04 | 37.44 |
| ff_n40C_1v95 | X | B | - | positive | 40 | 145.0 | 109.8 | 16.06 | 38.11 |
| ff_n40C_1v95 | X | C | - | positive | 2 | 64.9 | 75.0 | 15.82 | 42.76 |
| ff_n40C_1v95 | X | C | - | positive | 10 | 84.3 | 87.9 | 15.93 | 42.30 |
| ff_n40C_1v95 | X | C | - | positive | 40 | 145.7 | 117.1 | 15.97 | 42.85 |
| tt_100C_1v80 | X | A | - | positive | 2 | 89.0 | 73.8 | 15.87 | 29.32 |
| tt_100C_1v80 | X | A | - | positive | 10 | 112.9 | 88.5 | 15.14 | 29.41 |
| tt_100C_1v80 | X | A | - | positive | 40 | 181.3 | 126.5 | 16.74 | 30.33 |
| tt_100C_1v80 | X | B | - | positive | 2 | 96.2 | 81.9 | 17.71 | 34.26 |
| tt_100C_1v80 | X | B | - | positive | 10 | 120.1 | 97.2 | 15.74 | 34.16 |
| tt_100C_1v80 | X | B | - | positive | 40 | 188.6 | 135.9 | 20.22 | 35.01 |
| tt_100C_1v80 | X | C | - | positive | 2 | 99.4 | 88.3 | 19.20 | 38.81 |
| tt_100C_1v80 | X | C | - | positive | 10 | 123.3 | 104.2 | 15.67 | 38.55 |
| tt_100C_1v80 | X | C | - | positive | 40 | 191.8 | 143.6 | 16.54 | 39.33 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.2591 |
| ss_100C_1v60 | 6.1538 |
| ff_n40C_1v95 | 0.4065 |
| tt_100C_1v80 | 50.0647 |

## Devices (schematic netlist)

```
.subckt urow333__and3_2 A B C VGND VNB VPB VPWR X
XMN0_0 nx A s0m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_1 s0m1 B s0m2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_2 s0m2 C VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMP0_0 VPWR A nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_1 VPWR B nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_2 VPWR C nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMN1 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.95 nf=1 m=1
XMP1 VPWR nx X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
