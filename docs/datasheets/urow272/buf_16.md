# urow272__buf_16

![layout](img/buf_16.svg) ![symbol](img/buf_16.sym.svg)

Size 11.96 x 2.72 um (26 sites of urow272_site), area 32.5312 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 19.34 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| X | output | signal |  |

## Function

- X = (A)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded).

| corner | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 2 | 58.1 | 64.4 | 64.44 | 131.96 |
| tt_025C_1v80 | 10 | 61.7 | 67.4 | 63.24 | 132.53 |
| tt_025C_1v80 | 40 | 74.1 | 77.2 | 63.19 | 131.33 |
| ss_100C_1v60 | 2 | 82.5 | 86.8 | 49.96 | 103.36 |
| ss_100C_1v60 | 10 | 87.5 | 91.0 | 50.65 | 104.25 |
| ss_100C_1v60 | 40 | 104.4 | 104.6 | 54.74 | 106.48 |
| ff_n40C_1v95 | 2 | 45.0 | 53.9 | 67.74 | 158.91 |
| ff_n40C_1v95 | 10 | 48.0 | 56.3 | 68.29 | 156.80 |
| ff_n40C_1v95 | 40 | 58.5 | 64.2 | 66.63 | 156.79 |
| tt_100C_1v80 | 2 | 60.1 | 62.0 | 61.11 | 133.23 |
| tt_100C_1v80 | 10 | 63.8 | 65.1 | 62.04 | 139.50 |
| tt_100C_1v80 | 40 | 76.0 | 75.2 | 63.38 | 145.80 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 6.0066 |
| ss_100C_1v60 | 32.7971 |
| ff_n40C_1v95 | 1.5135 |
| tt_100C_1v80 | 240.0937 |

## Devices (schematic netlist)

```
.subckt urow272__buf_16 A VGND VNB VPB VPWR X
XMP0 VPWR A n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=7 nf=1 m=1
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.25 nf=1 m=1
XMP1 VPWR n1 X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=1 m=1
XMN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10.4 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
