# urow272__buf_2

![layout](img/buf_2.svg) ![symbol](img/buf_2.sym.svg)

Size 2.76 x 2.72 um (6 sites of urow272_site), area 7.5072 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 1.74 |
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
| tt_025C_1v80 | 2 | 66.4 | 85.9 | 11.18 | 16.47 |
| tt_025C_1v80 | 10 | 91.3 | 105.2 | 11.68 | 16.96 |
| tt_025C_1v80 | 40 | 174.9 | 157.1 | 11.92 | 17.50 |
| ss_100C_1v60 | 2 | 98.0 | 121.4 | 9.15 | 13.00 |
| ss_100C_1v60 | 10 | 131.4 | 148.8 | 9.35 | 13.62 |
| ss_100C_1v60 | 40 | 239.0 | 223.4 | 9.80 | 14.05 |
| ff_n40C_1v95 | 2 | 50.9 | 65.4 | 12.79 | 19.54 |
| ff_n40C_1v95 | 10 | 72.0 | 80.3 | 13.19 | 19.90 |
| ff_n40C_1v95 | 40 | 148.0 | 119.2 | 13.34 | 20.56 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.6702 |
| ss_100C_1v60 | 3.6039 |
| ff_n40C_1v95 | 0.2074 |

## Devices (schematic netlist)

```
.subckt urow272__buf_2 A VGND VNB VPB VPWR X
XMP0 xb A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 m=1
XMN0 xb A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMP1 X xb VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=1 m=1
XMN1 X xb VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.3 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
