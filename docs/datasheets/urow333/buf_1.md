# urow333__buf_1

![layout](img/buf_1.svg) ![symbol](img/buf_1.sym.svg)

Size 2.40 x 3.33 um (5 sites of urow333_site), area 7.9920 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 3.67 |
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
| tt_025C_1v80 | 2 | 57.4 | 57.1 | 3.88 | 17.49 |
| tt_025C_1v80 | 10 | 93.9 | 75.4 | 4.82 | 18.39 |
| tt_025C_1v80 | 40 | 226.8 | 130.6 | 4.69 | 17.60 |
| ss_100C_1v60 | 2 | 81.1 | 76.2 | 3.74 | 14.01 |
| ss_100C_1v60 | 10 | 128.2 | 102.0 | 3.70 | 14.16 |
| ss_100C_1v60 | 40 | 298.4 | 181.9 | 3.43 | 14.31 |
| ff_n40C_1v95 | 2 | 44.4 | 47.1 | 3.54 | 20.35 |
| ff_n40C_1v95 | 10 | 76.9 | 61.5 | 4.47 | 20.30 |
| ff_n40C_1v95 | 40 | 196.0 | 103.1 | 4.40 | 20.22 |
| tt_100C_1v80 | 2 | 58.6 | 55.7 | 4.16 | 17.45 |
| tt_100C_1v80 | 10 | 93.0 | 75.7 | 4.50 | 17.49 |
| tt_100C_1v80 | 40 | 217.2 | 136.8 | 5.19 | 18.63 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.5924 |
| ss_100C_1v60 | 2.9126 |
| ff_n40C_1v95 | 0.1887 |
| tt_100C_1v80 | 23.6663 |

## Devices (schematic netlist)

```
.subckt urow333__buf_1 A VGND VNB VPB VPWR X
XMP0 VPWR A n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMP1 VPWR n1 X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
