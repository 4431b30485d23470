# urow272__buf_1

![layout](img/buf_1.svg) ![symbol](img/buf_1.sym.svg)

Size 2.30 x 2.72 um (5 sites of urow272_site), area 6.2560 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 2.80 |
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
| tt_025C_1v80 | 2 | 63.8 | 60.0 | 2.46 | 13.20 |
| tt_025C_1v80 | 10 | 109.5 | 85.5 | 2.09 | 12.61 |
| tt_025C_1v80 | 40 | 276.4 | 168.3 | 3.52 | 14.00 |
| ss_100C_1v60 | 2 | 93.0 | 81.3 | 2.14 | 10.44 |
| ss_100C_1v60 | 10 | 151.9 | 118.8 | 3.34 | 11.91 |
| ss_100C_1v60 | 40 | 364.6 | 243.8 | 3.17 | 10.91 |
| ff_n40C_1v95 | 2 | 49.3 | 49.5 | 2.34 | 15.43 |
| ff_n40C_1v95 | 10 | 90.7 | 68.9 | 3.97 | 15.04 |
| ff_n40C_1v95 | 40 | 242.6 | 129.6 | 3.47 | 15.31 |
| tt_100C_1v80 | 2 | 65.0 | 58.7 | 2.81 | 13.96 |
| tt_100C_1v80 | 10 | 107.6 | 86.6 | 3.12 | 14.28 |
| tt_100C_1v80 | 40 | 262.2 | 178.4 | 3.49 | 13.75 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.5520 |
| ss_100C_1v60 | 2.8749 |
| ff_n40C_1v95 | 0.1669 |
| tt_100C_1v80 | 20.8928 |

## Devices (schematic netlist)

```
.subckt urow272__buf_1 A VGND VNB VPB VPWR X
XMP0 VPWR A n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMP1 VPWR n1 X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
