# urow272__or2_1

![layout](img/or2_1.svg) ![symbol](img/or2_1.sym.svg)

Size 2.76 x 2.72 um (6 sites of urow272_site), area 7.5072 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 3.02 |
| B | input | signal | 3.01 |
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
| tt_025C_1v80 | X | A | - | positive | 2 | 64.2 | 117.5 | 4.93 | 19.34 |
| tt_025C_1v80 | X | A | - | positive | 10 | 109.9 | 152.6 | 6.04 | 18.87 |
| tt_025C_1v80 | X | A | - | positive | 40 | 276.1 | 243.4 | 6.10 | 19.38 |
| tt_025C_1v80 | X | B | - | positive | 2 | 59.5 | 104.4 | 3.92 | 17.16 |
| tt_025C_1v80 | X | B | - | positive | 10 | 105.1 | 139.4 | 5.22 | 16.61 |
| tt_025C_1v80 | X | B | - | positive | 40 | 271.1 | 230.3 | 5.03 | 17.20 |
| ss_100C_1v60 | X | A | - | positive | 2 | 91.6 | 169.4 | 4.63 | 15.44 |
| ss_100C_1v60 | X | A | - | positive | 10 | 150.5 | 220.2 | 5.06 | 15.67 |
| ss_100C_1v60 | X | A | - | positive | 40 | 363.4 | 355.3 | 4.82 | 15.92 |
| ss_100C_1v60 | X | B | - | positive | 2 | 84.3 | 151.5 | 3.77 | 13.70 |
| ss_100C_1v60 | X | B | - | positive | 10 | 142.7 | 202.2 | 4.14 | 13.88 |
| ss_100C_1v60 | X | B | - | positive | 40 | 355.1 | 337.3 | 3.85 | 14.13 |
| ff_n40C_1v95 | X | A | - | positive | 2 | 49.9 | 91.9 | 5.63 | 21.50 |
| ff_n40C_1v95 | X | A | - | positive | 10 | 91.2 | 118.7 | 5.91 | 21.75 |
| ff_n40C_1v95 | X | A | - | positive | 40 | 243.1 | 186.3 | 6.41 | 21.65 |
| ff_n40C_1v95 | X | B | - | positive | 2 | 46.3 | 81.1 | 4.69 | 19.24 |
| ff_n40C_1v95 | X | B | - | positive | 10 | 87.7 | 107.9 | 4.94 | 19.39 |
| ff_n40C_1v95 | X | B | - | positive | 40 | 239.5 | 175.5 | 5.41 | 19.39 |
| tt_100C_1v80 | X | A | - | positive | 2 | 66.0 | 113.0 | 5.83 | 20.07 |
| tt_100C_1v80 | X | A | - | positive | 10 | 108.7 | 150.1 | 6.67 | 20.63 |
| tt_100C_1v80 | X | A | - | positive | 40 | 262.9 | 249.5 | 6.72 | 20.38 |
| tt_100C_1v80 | X | B | - | positive | 2 | 60.4 | 100.6 | 4.69 | 17.67 |
| tt_100C_1v80 | X | B | - | positive | 10 | 102.8 | 137.6 | 5.56 | 18.21 |
| tt_100C_1v80 | X | B | - | positive | 40 | 256.9 | 237.1 | 5.54 | 17.98 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.3745 |
| ss_100C_1v60 | 1.9751 |
| ff_n40C_1v95 | 0.1411 |
| tt_100C_1v80 | 13.7430 |

## Devices (schematic netlist)

```
.subckt urow272__or2_1 A B VGND VNB VPB VPWR X
XMN0_0 nx A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_1 nx B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMP0_0 s0n1 B nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_1 VPWR A s0n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMN1 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMP1 VPWR nx X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
