# urow333__or3_2

![layout](img/or3_2.svg) ![symbol](img/or3_2.sym.svg)

Size 3.84 x 3.33 um (8 sites of urow333_site), area 12.7872 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 4.17 |
| B | input | signal | 4.10 |
| C | input | signal | 4.16 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| X | output | signal |  |

## Function

- X = (A) | (B) | (C)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | X | A | - | positive | 2 | 61.1 | 204.4 | 16.12 | 38.39 |
| tt_025C_1v80 | X | A | - | positive | 10 | 80.8 | 227.6 | 16.67 | 37.00 |
| tt_025C_1v80 | X | A | - | positive | 40 | 148.6 | 282.6 | 17.68 | 36.71 |
| tt_025C_1v80 | X | B | - | positive | 2 | 59.6 | 193.3 | 14.82 | 35.91 |
| tt_025C_1v80 | X | B | - | positive | 10 | 78.9 | 216.6 | 15.43 | 34.52 |
| tt_025C_1v80 | X | B | - | positive | 40 | 146.2 | 271.5 | 16.47 | 34.23 |
| tt_025C_1v80 | X | C | - | positive | 2 | 55.7 | 164.9 | 12.31 | 33.38 |
| tt_025C_1v80 | X | C | - | positive | 10 | 74.9 | 188.1 | 13.00 | 32.00 |
| tt_025C_1v80 | X | C | - | positive | 40 | 142.0 | 243.0 | 14.11 | 31.69 |
| ss_100C_1v60 | X | A | - | positive | 2 | 85.7 | 297.1 | 13.75 | 29.78 |
| ss_100C_1v60 | X | A | - | positive | 10 | 112.1 | 330.0 | 14.25 | 29.38 |
| ss_100C_1v60 | X | A | - | positive | 40 | 199.4 | 407.4 | 15.00 | 29.65 |
| ss_100C_1v60 | X | B | - | positive | 2 | 83.4 | 281.8 | 12.54 | 27.72 |
| ss_100C_1v60 | X | B | - | positive | 10 | 109.1 | 314.7 | 13.07 | 27.33 |
| ss_100C_1v60 | X | B | - | positive | 40 | 195.4 | 391.9 | 13.83 | 27.59 |
| ss_100C_1v60 | X | C | - | positive | 2 | 77.5 | 242.4 | 10.32 | 25.67 |
| ss_100C_1v60 | X | C | - | positive | 10 | 102.9 | 275.3 | 10.94 | 25.27 |
| ss_100C_1v60 | X | C | - | positive | 40 | 188.9 | 352.6 | 11.73 | 25.53 |
| ff_n40C_1v95 | X | A | - | positive | 2 | 47.3 | 156.1 | 17.52 | 47.64 |
| ff_n40C_1v95 | X | A | - | positive | 10 | 64.2 | 173.9 | 18.46 | 44.34 |
| ff_n40C_1v95 | X | A | - | positive | 40 | 124.5 | 216.1 | 18.74 | 41.91 |
| ff_n40C_1v95 | X | B | - | positive | 2 | 46.2 | 147.3 | 16.21 | 44.90 |
| ff_n40C_1v95 | X | B | - | positive | 10 | 62.9 | 165.1 | 17.29 | 41.61 |
| ff_n40C_1v95 | X | B | - | positive | 40 | 122.9 | 207.3 | 17.68 | 39.13 |
| ff_n40C_1v95 | X | C | - | positive | 2 | 43.3 | 124.8 | 13.95 | 42.25 |
| ff_n40C_1v95 | X | C | - | positive | 10 | 59.9 | 142.6 | 14.83 | 38.77 |
| ff_n40C_1v95 | X | C | - | positive | 40 | 119.9 | 184.7 | 15.30 | 36.27 |
| tt_100C_1v80 | X | A | - | positive | 2 | 63.8 | 196.3 | 17.43 | 44.68 |
| tt_100C_1v80 | X | A | - | positive | 10 | 83.0 | 219.4 | 17.82 | 42.24 |
| tt_100C_1v80 | X | A | - | positive | 40 | 146.9 | 276.4 | 18.72 | 40.19 |
| tt_100C_1v80 | X | B | - | positive | 2 | 62.2 | 184.7 | 15.81 | 41.82 |
| tt_100C_1v80 | X | B | - | positive | 10 | 80.9 | 207.8 | 16.26 | 39.40 |
| tt_100C_1v80 | X | B | - | positive | 40 | 144.1 | 264.8 | 17.21 | 37.34 |
| tt_100C_1v80 | X | C | - | positive | 2 | 57.4 | 156.7 | 13.02 | 39.00 |
| tt_100C_1v80 | X | C | - | positive | 10 | 76.0 | 179.8 | 13.61 | 36.56 |
| tt_100C_1v80 | X | C | - | positive | 40 | 139.0 | 236.7 | 14.66 | 34.48 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.3723 |
| ss_100C_1v60 | 1.7373 |
| ff_n40C_1v95 | 0.1813 |
| tt_100C_1v80 | 12.9248 |

## Devices (schematic netlist)

```
.subckt urow333__or3_2 A B C VGND VNB VPB VPWR X
XMN0_0 nx A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_1 nx B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_2 nx C VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMP0_0 s0n1 C nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_1 s0n2 B s0n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_2 VPWR A s0n2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMN1 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.95 nf=1 m=1
XMP1 VPWR nx X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
