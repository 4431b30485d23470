# urow333__or2_1

![layout](img/or2_1.svg) ![symbol](img/or2_1.sym.svg)

Size 2.88 x 3.33 um (6 sites of urow333_site), area 9.5904 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 4.16 |
| B | input | signal | 4.13 |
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
| tt_025C_1v80 | X | A | - | positive | 2 | 57.4 | 112.6 | 6.36 | 24.70 |
| tt_025C_1v80 | X | A | - | positive | 10 | 94.1 | 138.9 | 6.77 | 24.97 |
| tt_025C_1v80 | X | A | - | positive | 40 | 226.7 | 203.2 | 8.10 | 25.54 |
| tt_025C_1v80 | X | B | - | positive | 2 | 53.5 | 98.9 | 5.07 | 22.03 |
| tt_025C_1v80 | X | B | - | positive | 10 | 89.9 | 125.1 | 5.56 | 21.88 |
| tt_025C_1v80 | X | B | - | positive | 40 | 222.5 | 189.4 | 6.63 | 22.66 |
| ss_100C_1v60 | X | A | - | positive | 2 | 80.1 | 160.6 | 6.26 | 19.85 |
| ss_100C_1v60 | X | A | - | positive | 10 | 127.2 | 197.5 | 6.90 | 20.10 |
| ss_100C_1v60 | X | A | - | positive | 40 | 296.6 | 289.3 | 6.88 | 20.59 |
| ss_100C_1v60 | X | B | - | positive | 2 | 74.3 | 141.8 | 4.95 | 17.69 |
| ss_100C_1v60 | X | B | - | positive | 10 | 121.1 | 178.6 | 5.69 | 17.84 |
| ss_100C_1v60 | X | B | - | positive | 40 | 290.1 | 270.5 | 5.45 | 18.25 |
| ff_n40C_1v95 | X | A | - | positive | 2 | 44.5 | 87.8 | 7.13 | 28.32 |
| ff_n40C_1v95 | X | A | - | positive | 10 | 77.1 | 108.2 | 7.44 | 28.60 |
| ff_n40C_1v95 | X | A | - | positive | 40 | 196.0 | 157.2 | 8.56 | 28.55 |
| ff_n40C_1v95 | X | B | - | positive | 2 | 41.4 | 76.7 | 6.01 | 25.31 |
| ff_n40C_1v95 | X | B | - | positive | 10 | 73.9 | 97.1 | 6.30 | 25.54 |
| ff_n40C_1v95 | X | B | - | positive | 40 | 192.9 | 146.1 | 7.15 | 25.42 |
| tt_100C_1v80 | X | A | - | positive | 2 | 59.1 | 108.2 | 7.34 | 26.27 |
| tt_100C_1v80 | X | A | - | positive | 10 | 93.5 | 135.9 | 8.17 | 26.11 |
| tt_100C_1v80 | X | A | - | positive | 40 | 217.7 | 205.9 | 8.34 | 27.29 |
| tt_100C_1v80 | X | B | - | positive | 2 | 54.4 | 95.1 | 5.76 | 23.43 |
| tt_100C_1v80 | X | B | - | positive | 10 | 88.6 | 122.6 | 6.74 | 23.09 |
| tt_100C_1v80 | X | B | - | positive | 40 | 212.6 | 192.7 | 6.72 | 24.15 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.3997 |
| ss_100C_1v60 | 2.0056 |
| ff_n40C_1v95 | 0.1533 |
| tt_100C_1v80 | 15.5593 |

## Devices (schematic netlist)

```
.subckt urow333__or2_1 A B VGND VNB VPB VPWR X
XMN0_0 nx A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_1 nx B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMP0_0 s0n1 B nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_1 VPWR A s0n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMN1 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMP1 VPWR nx X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
