# urow333__and2_2

![layout](img/and2_2.svg) ![symbol](img/and2_2.sym.svg)

Size 3.36 x 3.33 um (7 sites of urow333_site), area 11.1888 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 4.25 |
| B | input | signal | 4.23 |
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
| tt_025C_1v80 | X | A | - | positive | 2 | 68.5 | 74.5 | 12.97 | 26.54 |
| tt_025C_1v80 | X | A | - | positive | 10 | 89.6 | 88.5 | 13.68 | 27.19 |
| tt_025C_1v80 | X | A | - | positive | 40 | 157.8 | 123.2 | 15.77 | 27.91 |
| tt_025C_1v80 | X | B | - | positive | 2 | 71.3 | 83.2 | 13.31 | 31.12 |
| tt_025C_1v80 | X | B | - | positive | 10 | 92.4 | 97.8 | 13.72 | 31.61 |
| tt_025C_1v80 | X | B | - | positive | 40 | 160.6 | 133.2 | 15.48 | 32.35 |
| ss_100C_1v60 | X | A | - | positive | 2 | 101.0 | 101.4 | 11.37 | 21.19 |
| ss_100C_1v60 | X | A | - | positive | 10 | 129.8 | 120.6 | 11.47 | 21.82 |
| ss_100C_1v60 | X | A | - | positive | 40 | 218.3 | 169.4 | 11.51 | 22.49 |
| ss_100C_1v60 | X | B | - | positive | 2 | 106.9 | 113.4 | 10.78 | 24.83 |
| ss_100C_1v60 | X | B | - | positive | 10 | 135.8 | 133.0 | 11.86 | 25.36 |
| ss_100C_1v60 | X | B | - | positive | 40 | 224.2 | 182.5 | 13.17 | 26.09 |
| ff_n40C_1v95 | X | A | - | positive | 2 | 51.3 | 61.0 | 13.96 | 31.46 |
| ff_n40C_1v95 | X | A | - | positive | 10 | 69.0 | 72.3 | 15.03 | 31.57 |
| ff_n40C_1v95 | X | A | - | positive | 40 | 129.3 | 99.5 | 16.49 | 32.29 |
| ff_n40C_1v95 | X | B | - | positive | 2 | 52.5 | 67.8 | 14.48 | 36.84 |
| ff_n40C_1v95 | X | B | - | positive | 10 | 70.2 | 79.9 | 15.38 | 36.74 |
| ff_n40C_1v95 | X | B | - | positive | 40 | 130.6 | 108.0 | 16.90 | 37.39 |
| tt_100C_1v80 | X | A | - | positive | 2 | 71.9 | 72.1 | 14.23 | 28.62 |
| tt_100C_1v80 | X | A | - | positive | 10 | 92.9 | 86.7 | 14.36 | 28.78 |
| tt_100C_1v80 | X | A | - | positive | 40 | 157.7 | 124.3 | 16.44 | 29.43 |
| tt_100C_1v80 | X | B | - | positive | 2 | 75.0 | 80.2 | 14.53 | 33.56 |
| tt_100C_1v80 | X | B | - | positive | 10 | 96.0 | 95.4 | 14.58 | 33.52 |
| tt_100C_1v80 | X | B | - | positive | 40 | 160.9 | 133.7 | 16.79 | 34.11 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.1741 |
| ss_100C_1v60 | 5.7958 |
| ff_n40C_1v95 | 0.3678 |
| tt_100C_1v80 | 47.1910 |

## Devices (schematic netlist)

```
.subckt urow333__and2_2 A B VGND VNB VPB VPWR X
XMN0_0 nx A s0m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_1 s0m1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMP0_0 VPWR A nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_1 VPWR B nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMN1 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.95 nf=1 m=1
XMP1 VPWR nx X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
