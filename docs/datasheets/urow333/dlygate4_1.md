# urow333__dlygate4_1

![layout](img/dlygate4_1.svg) ![symbol](img/dlygate4_1.sym.svg)

Size 5.28 x 3.33 um (11 sites of urow333_site), area 17.5824 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 2.76 |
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
| tt_025C_1v80 | 2 | 486.8 | 458.1 | 28.91 | 38.87 |
| tt_025C_1v80 | 10 | 528.6 | 495.4 | 29.12 | 38.12 |
| tt_025C_1v80 | 40 | 663.5 | 577.9 | 29.94 | 38.29 |
| ss_100C_1v60 | 2 | 708.4 | 680.1 | 23.87 | 30.53 |
| ss_100C_1v60 | 10 | 765.9 | 732.5 | 23.97 | 30.33 |
| ss_100C_1v60 | 40 | 940.8 | 850.2 | 24.28 | 30.62 |
| ff_n40C_1v95 | 2 | 351.9 | 326.6 | 34.97 | 46.07 |
| ff_n40C_1v95 | 10 | 386.6 | 354.7 | 34.96 | 44.57 |
| ff_n40C_1v95 | 40 | 506.0 | 416.7 | 35.10 | 44.45 |
| tt_100C_1v80 | 2 | 483.9 | 461.2 | 31.66 | 42.27 |
| tt_100C_1v80 | 10 | 525.5 | 498.7 | 30.65 | 40.69 |
| tt_100C_1v80 | 40 | 653.2 | 586.6 | 31.26 | 40.05 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.4079 |
| ss_100C_1v60 | 1.9054 |
| ff_n40C_1v95 | 0.1790 |
| tt_100C_1v80 | 14.4251 |

## Devices (schematic netlist)

```
.subckt urow333__dlygate4_1 A VGND VNB VPB VPWR X
XMP0 VPWR A n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.525 nf=1 m=1
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMP1 VPWR n1 n2 VPB sky130_fd_pr__pfet_01v8 L=0.55 W=0.525 nf=1 m=1
XMN1 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.55 W=0.63 nf=1 m=1
XMP2 VPWR n2 n3 VPB sky130_fd_pr__pfet_01v8 L=0.55 W=0.525 nf=1 m=1
XMN2 n3 n2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.55 W=0.63 nf=1 m=1
XMP3 VPWR n3 X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMN3 X n3 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
