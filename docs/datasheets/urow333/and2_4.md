# urow333__and2_4

![layout](img/and2_4.svg) ![symbol](img/and2_4.sym.svg)

Size 4.80 x 3.33 um (10 sites of urow333_site), area 15.9840 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 8.35 |
| B | input | signal | 8.13 |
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
| tt_025C_1v80 | X | A | - | positive | 2 | 57.1 | 61.8 | 14.87 | 45.67 |
| tt_025C_1v80 | X | A | - | positive | 10 | 71.1 | 70.9 | 15.66 | 43.85 |
| tt_025C_1v80 | X | A | - | positive | 40 | 117.0 | 94.3 | 17.00 | 45.05 |
| tt_025C_1v80 | X | B | - | positive | 2 | 61.0 | 72.1 | 16.02 | 52.66 |
| tt_025C_1v80 | X | B | - | positive | 10 | 75.1 | 81.7 | 16.89 | 54.02 |
| tt_025C_1v80 | X | B | - | positive | 40 | 121.1 | 105.8 | 17.56 | 55.24 |
| ss_100C_1v60 | X | A | - | positive | 2 | 83.3 | 83.1 | 12.93 | 34.49 |
| ss_100C_1v60 | X | A | - | positive | 10 | 102.3 | 95.5 | 13.82 | 35.28 |
| ss_100C_1v60 | X | A | - | positive | 40 | 162.1 | 128.4 | 14.71 | 36.19 |
| ss_100C_1v60 | X | B | - | positive | 2 | 91.0 | 96.9 | 13.92 | 42.76 |
| ss_100C_1v60 | X | B | - | positive | 10 | 110.1 | 109.6 | 14.74 | 43.50 |
| ss_100C_1v60 | X | B | - | positive | 40 | 169.8 | 143.3 | 16.02 | 44.46 |
| ff_n40C_1v95 | X | A | - | positive | 2 | 42.7 | 51.0 | 17.82 | 50.21 |
| ff_n40C_1v95 | X | A | - | positive | 10 | 54.5 | 58.4 | 18.03 | 50.93 |
| ff_n40C_1v95 | X | A | - | positive | 40 | 95.1 | 76.7 | 18.66 | 52.22 |
| ff_n40C_1v95 | X | B | - | positive | 2 | 44.9 | 59.1 | 19.95 | 62.35 |
| ff_n40C_1v95 | X | B | - | positive | 10 | 56.8 | 67.2 | 19.17 | 62.63 |
| ff_n40C_1v95 | X | B | - | positive | 40 | 97.5 | 86.5 | 20.01 | 63.78 |
| tt_100C_1v80 | X | A | - | positive | 2 | 59.7 | 59.9 | 15.63 | 45.77 |
| tt_100C_1v80 | X | A | - | positive | 10 | 73.5 | 69.4 | 16.65 | 46.26 |
| tt_100C_1v80 | X | A | - | positive | 40 | 117.3 | 94.8 | 17.68 | 48.00 |
| tt_100C_1v80 | X | B | - | positive | 2 | 64.1 | 69.4 | 16.02 | 56.95 |
| tt_100C_1v80 | X | B | - | positive | 10 | 78.0 | 79.4 | 17.61 | 57.21 |
| tt_100C_1v80 | X | B | - | positive | 40 | 121.8 | 105.6 | 19.06 | 58.72 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.9145 |
| ss_100C_1v60 | 9.4275 |
| ff_n40C_1v95 | 0.6049 |
| tt_100C_1v80 | 76.7167 |

## Devices (schematic netlist)

```
.subckt urow333__and2_4 A B VGND VNB VPB VPWR X
XMN0_0 nx A s0m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.95 nf=1 m=1
XMN0_1 s0m1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.95 nf=1 m=1
XMP0_0 VPWR A nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 m=1
XMP0_1 VPWR B nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 m=1
XMN1 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.925 nf=1 m=1
XMP1 VPWR nx X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=3.75 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
