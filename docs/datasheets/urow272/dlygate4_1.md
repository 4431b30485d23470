# urow272__dlygate4_1

![layout](img/dlygate4_1.svg) ![symbol](img/dlygate4_1.sym.svg)

Size 5.06 x 2.72 um (11 sites of urow272_site), area 13.7632 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 2.06 |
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
| tt_025C_1v80 | 2 | 469.3 | 451.6 | 21.43 | 28.19 |
| tt_025C_1v80 | 10 | 521.0 | 498.7 | 21.56 | 27.95 |
| tt_025C_1v80 | 40 | 689.5 | 605.9 | 22.02 | 28.17 |
| ss_100C_1v60 | 2 | 713.9 | 701.3 | 17.64 | 22.31 |
| ss_100C_1v60 | 10 | 786.0 | 770.2 | 17.40 | 22.28 |
| ss_100C_1v60 | 40 | 1004.1 | 930.4 | 17.59 | 22.56 |
| ff_n40C_1v95 | 2 | 331.0 | 314.4 | 25.08 | 33.10 |
| ff_n40C_1v95 | 10 | 374.7 | 349.1 | 25.06 | 32.56 |
| ff_n40C_1v95 | 40 | 527.0 | 427.7 | 25.27 | 32.66 |
| tt_100C_1v80 | 2 | 473.5 | 462.0 | 22.20 | 30.50 |
| tt_100C_1v80 | 10 | 524.8 | 510.0 | 22.81 | 29.57 |
| tt_100C_1v80 | 40 | 682.4 | 626.6 | 22.66 | 29.45 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.3546 |
| ss_100C_1v60 | 1.6050 |
| ff_n40C_1v95 | 0.1638 |
| tt_100C_1v80 | 11.4751 |

## Devices (schematic netlist)

```
.subckt urow272__dlygate4_1 A VGND VNB VPB VPWR X
XMP0 VPWR A n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMP1 VPWR n1 n2 VPB sky130_fd_pr__pfet_01v8 L=0.55 W=0.42 nf=1 m=1
XMN1 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.55 W=0.42 nf=1 m=1
XMP2 VPWR n2 n3 VPB sky130_fd_pr__pfet_01v8 L=0.55 W=0.42 nf=1 m=1
XMN2 n3 n2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.55 W=0.42 nf=1 m=1
XMP3 VPWR n3 X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMN3 X n3 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
