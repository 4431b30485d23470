# urow272__buf_2

![layout](img/buf_2.svg) ![symbol](img/buf_2.sym.svg)

Size 2.76 x 2.72 um (6 sites of urow272_site), area 7.5072 um^2.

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
| tt_025C_1v80 | 2 | 68.5 | 68.1 | 7.94 | 17.69 |
| tt_025C_1v80 | 10 | 93.4 | 85.3 | 7.90 | 17.73 |
| tt_025C_1v80 | 40 | 177.8 | 131.2 | 8.29 | 20.08 |
| ss_100C_1v60 | 2 | 101.6 | 92.2 | 6.30 | 14.96 |
| ss_100C_1v60 | 10 | 135.5 | 116.6 | 6.42 | 14.41 |
| ss_100C_1v60 | 40 | 244.0 | 184.4 | 6.38 | 15.17 |
| ff_n40C_1v95 | 2 | 52.2 | 56.6 | 9.29 | 20.73 |
| ff_n40C_1v95 | 10 | 73.8 | 70.3 | 8.91 | 21.32 |
| ff_n40C_1v95 | 40 | 150.4 | 105.0 | 8.32 | 22.06 |
| tt_100C_1v80 | 2 | 70.6 | 65.8 | 8.25 | 19.66 |
| tt_100C_1v80 | 10 | 94.8 | 84.1 | 8.40 | 19.90 |
| tt_100C_1v80 | 40 | 173.6 | 134.3 | 9.71 | 19.37 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.8251 |
| ss_100C_1v60 | 4.3092 |
| ff_n40C_1v95 | 0.2466 |
| tt_100C_1v80 | 31.3471 |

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
