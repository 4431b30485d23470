# urow333__clkbuf_4

![layout](img/clkbuf_4.svg) ![symbol](img/clkbuf_4.sym.svg)

Size 4.32 x 3.33 um (9 sites of urow333_site), area 14.3856 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 5.41 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| X | output | signal |  |

## Function

- X = (A)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (pJ, the net's own C V^2/2 excluded).

| corner | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 2 | 51.5 | 60.3 | 27.06 | 35.42 |
| tt_025C_1v80 | 10 | 61.5 | 71.7 | 40.44 | 24.02 |
| tt_025C_1v80 | 40 | 95.1 | 98.7 | 89.20 | -23.23 |
| ss_100C_1v60 | 2 | 72.1 | 84.1 | 21.44 | 28.42 |
| ss_100C_1v60 | 10 | 86.7 | 97.1 | 32.65 | 19.62 |
| ss_100C_1v60 | 40 | 130.2 | 136.1 | 71.18 | -17.61 |
| ff_n40C_1v95 | 2 | 40.2 | 51.2 | 34.36 | 42.05 |
| ff_n40C_1v95 | 10 | 48.3 | 58.3 | 46.52 | 28.46 |
| ff_n40C_1v95 | 40 | 78.8 | 79.5 | 103.09 | -26.73 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.7610 |
| ss_100C_1v60 | 8.6869 |
| ff_n40C_1v95 | 0.5504 |

## Devices (schematic netlist)

```
.subckt urow333__clkbuf_4 A VGND VNB VPB VPWR X
XMP0 xb A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 m=1
XMN0 xb A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.26 nf=1 m=1
XMP1 X xb VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 m=1
XMN1 X xb VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.52 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
