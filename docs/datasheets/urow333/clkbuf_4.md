# urow333__clkbuf_4

![layout](img/clkbuf_4.svg) ![symbol](img/clkbuf_4.sym.svg)

Size 4.32 x 3.33 um (9 sites of urow333_site), area 14.3856 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 7.05 |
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
| tt_025C_1v80 | 2 | 51.1 | 62.1 | 15.09 | 39.69 |
| tt_025C_1v80 | 10 | 61.6 | 71.7 | 15.96 | 40.59 |
| tt_025C_1v80 | 40 | 95.9 | 97.6 | 17.56 | 43.62 |
| ss_100C_1v60 | 2 | 72.3 | 83.3 | 13.14 | 32.92 |
| ss_100C_1v60 | 10 | 86.6 | 96.9 | 13.43 | 32.53 |
| ss_100C_1v60 | 40 | 131.1 | 134.9 | 15.31 | 34.41 |
| ff_n40C_1v95 | 2 | 39.3 | 51.4 | 16.82 | 47.42 |
| ff_n40C_1v95 | 10 | 48.1 | 59.1 | 17.67 | 47.45 |
| ff_n40C_1v95 | 40 | 78.5 | 78.9 | 19.14 | 49.35 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.7448 |
| ss_100C_1v60 | 8.6741 |
| ff_n40C_1v95 | 0.5313 |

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
