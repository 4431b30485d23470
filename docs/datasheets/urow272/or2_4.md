# urow272__or2_4

![layout](img/or2_4.svg) ![symbol](img/or2_4.sym.svg)

Size 4.60 x 2.72 um (10 sites of urow272_site), area 12.5120 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 5.77 |
| B | input | signal | 5.87 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| X | output | signal |  |

## Function

- X = (A) | (B)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | X | A | - | positive | 2 | 54.8 | 110.9 | 15.25 | 38.29 |
| tt_025C_1v80 | X | A | - | positive | 10 | 71.0 | 127.0 | 15.33 | 39.09 |
| tt_025C_1v80 | X | A | - | positive | 40 | 127.9 | 167.0 | 14.31 | 41.40 |
| tt_025C_1v80 | X | B | - | positive | 2 | 49.9 | 94.8 | 12.04 | 33.96 |
| tt_025C_1v80 | X | B | - | positive | 10 | 65.9 | 110.9 | 11.71 | 34.95 |
| tt_025C_1v80 | X | B | - | positive | 40 | 122.4 | 150.9 | 11.42 | 37.13 |
| ss_100C_1v60 | X | A | - | positive | 2 | 78.2 | 157.1 | 12.69 | 30.58 |
| ss_100C_1v60 | X | A | - | positive | 10 | 99.7 | 180.0 | 14.08 | 31.83 |
| ss_100C_1v60 | X | A | - | positive | 40 | 172.6 | 238.1 | 14.08 | 32.38 |
| ss_100C_1v60 | X | B | - | positive | 2 | 70.6 | 135.5 | 9.41 | 26.90 |
| ss_100C_1v60 | X | B | - | positive | 10 | 91.6 | 158.3 | 10.81 | 28.28 |
| ss_100C_1v60 | X | B | - | positive | 40 | 163.9 | 216.4 | 10.98 | 28.81 |
| ff_n40C_1v95 | X | A | - | positive | 2 | 42.1 | 88.4 | 17.03 | 45.79 |
| ff_n40C_1v95 | X | A | - | positive | 10 | 56.5 | 100.8 | 16.46 | 45.13 |
| ff_n40C_1v95 | X | A | - | positive | 40 | 107.9 | 131.5 | 19.54 | 43.95 |
| ff_n40C_1v95 | X | B | - | positive | 2 | 38.4 | 75.0 | 13.99 | 41.07 |
| ff_n40C_1v95 | X | B | - | positive | 10 | 52.7 | 87.4 | 12.63 | 40.29 |
| ff_n40C_1v95 | X | B | - | positive | 40 | 104.1 | 118.1 | 15.81 | 39.00 |
| tt_100C_1v80 | X | A | - | positive | 2 | 57.1 | 106.4 | 15.96 | 43.16 |
| tt_100C_1v80 | X | A | - | positive | 10 | 72.7 | 122.9 | 16.06 | 41.91 |
| tt_100C_1v80 | X | A | - | positive | 40 | 125.6 | 165.8 | 17.40 | 42.48 |
| tt_100C_1v80 | X | B | - | positive | 2 | 51.3 | 90.8 | 11.75 | 38.86 |
| tt_100C_1v80 | X | B | - | positive | 10 | 66.5 | 107.3 | 12.00 | 37.52 |
| tt_100C_1v80 | X | B | - | positive | 40 | 119.0 | 150.2 | 13.52 | 37.61 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.8898 |
| ss_100C_1v60 | 4.6758 |
| ff_n40C_1v95 | 0.3255 |
| tt_100C_1v80 | 32.7774 |

## Devices (schematic netlist)

```
.subckt urow272__or2_4 A B VGND VNB VPB VPWR X
XMN0_0 nx A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.3 nf=1 m=1
XMN0_1 nx B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.3 nf=1 m=1
XMP0_0 s0n1 B nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
XMP0_1 VPWR A s0n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
XMN1 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.95 nf=1 m=1
XMP1 VPWR nx X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
