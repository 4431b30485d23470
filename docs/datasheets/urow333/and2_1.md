# urow333__and2_1

![layout](img/and2_1.svg) ![symbol](img/and2_1.sym.svg)

Size 2.88 x 3.33 um (6 sites of urow333_site), area 9.5904 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 4.22 |
| B | input | signal | 4.20 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| X | output | signal |  |

## Function

- X = (A&B)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | X | A | - | positive | 2 | 64.7 | 65.4 | 5.91 | 19.34 |
| tt_025C_1v80 | X | A | - | positive | 10 | 102.0 | 85.2 | 6.71 | 19.80 |
| tt_025C_1v80 | X | A | - | positive | 40 | 234.7 | 141.6 | 6.69 | 19.72 |
| tt_025C_1v80 | X | B | - | positive | 2 | 67.6 | 74.7 | 6.50 | 23.93 |
| tt_025C_1v80 | X | B | - | positive | 10 | 104.8 | 95.1 | 7.12 | 24.37 |
| tt_025C_1v80 | X | B | - | positive | 40 | 237.5 | 152.0 | 7.28 | 24.36 |
| ss_100C_1v60 | X | A | - | positive | 2 | 94.5 | 88.8 | 5.71 | 15.73 |
| ss_100C_1v60 | X | A | - | positive | 10 | 143.2 | 116.5 | 6.06 | 16.07 |
| ss_100C_1v60 | X | A | - | positive | 40 | 312.9 | 197.9 | 6.13 | 16.19 |
| ss_100C_1v60 | X | B | - | positive | 2 | 100.5 | 101.1 | 6.03 | 19.39 |
| ss_100C_1v60 | X | B | - | positive | 10 | 149.2 | 129.5 | 6.32 | 19.79 |
| ss_100C_1v60 | X | B | - | positive | 40 | 318.9 | 211.5 | 6.03 | 19.93 |
| ff_n40C_1v95 | X | A | - | positive | 2 | 48.7 | 53.4 | 6.49 | 22.40 |
| ff_n40C_1v95 | X | A | - | positive | 10 | 81.5 | 69.0 | 7.11 | 22.79 |
| ff_n40C_1v95 | X | A | - | positive | 40 | 200.6 | 111.6 | 8.24 | 23.05 |
| ff_n40C_1v95 | X | B | - | positive | 2 | 50.2 | 61.0 | 6.84 | 27.58 |
| ff_n40C_1v95 | X | B | - | positive | 10 | 83.1 | 77.4 | 7.53 | 27.95 |
| ff_n40C_1v95 | X | B | - | positive | 40 | 202.2 | 120.5 | 8.83 | 28.25 |
| tt_100C_1v80 | X | A | - | positive | 2 | 67.2 | 63.8 | 6.95 | 20.40 |
| tt_100C_1v80 | X | A | - | positive | 10 | 102.8 | 85.1 | 6.50 | 20.56 |
| tt_100C_1v80 | X | A | - | positive | 40 | 227.1 | 147.4 | 8.31 | 20.99 |
| tt_100C_1v80 | X | B | - | positive | 2 | 70.3 | 72.5 | 7.21 | 25.22 |
| tt_100C_1v80 | X | B | - | positive | 10 | 106.0 | 94.5 | 7.07 | 25.37 |
| tt_100C_1v80 | X | B | - | positive | 40 | 230.2 | 157.3 | 8.38 | 25.79 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.7476 |
| ss_100C_1v60 | 3.6414 |
| ff_n40C_1v95 | 0.2455 |
| tt_100C_1v80 | 29.5374 |

## Devices (schematic netlist)

```
.subckt urow333__and2_1 A B VGND VNB VPB VPWR X
XMN0_0 nx A s0m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_1 s0m1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMP0_0 VPWR A nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_1 VPWR B nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMN1 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMP1 VPWR nx X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
