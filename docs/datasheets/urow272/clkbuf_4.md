# urow272__clkbuf_4

![layout](img/clkbuf_4.svg) ![symbol](img/clkbuf_4.sym.svg)

Size 4.14 x 2.72 um (9 sites of urow272_site), area 11.2608 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 4.10 |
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
| tt_025C_1v80 | 2 | 56.4 | 64.2 | 17.71 | 29.53 |
| tt_025C_1v80 | 10 | 69.6 | 77.4 | 18.66 | 30.76 |
| tt_025C_1v80 | 40 | 112.2 | 114.7 | 18.31 | 31.94 |
| ss_100C_1v60 | 2 | 82.9 | 87.6 | 14.55 | 23.59 |
| ss_100C_1v60 | 10 | 101.5 | 107.6 | 15.12 | 24.64 |
| ss_100C_1v60 | 40 | 156.7 | 166.2 | 15.06 | 25.75 |
| ff_n40C_1v95 | 2 | 43.0 | 53.4 | 20.13 | 34.49 |
| ff_n40C_1v95 | 10 | 54.2 | 63.1 | 21.01 | 35.66 |
| ff_n40C_1v95 | 40 | 92.8 | 91.0 | 19.68 | 37.55 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.6408 |
| ss_100C_1v60 | 8.5870 |
| ff_n40C_1v95 | 0.4854 |

## Devices (schematic netlist)

```
.subckt urow272__clkbuf_4 A VGND VNB VPB VPWR X
XMP0 xb A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=1 m=1
XMN0 xb A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 m=1
XMP1 X xb VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=4.0 nf=1 m=1
XMN1 X xb VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.68 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
