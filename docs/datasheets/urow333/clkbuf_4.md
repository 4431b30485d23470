# urow333__clkbuf_4

![layout](img/clkbuf_4.svg) ![symbol](img/clkbuf_4.sym.svg)

Size 4.32 x 3.33 um (9 sites of urow333_site), area 14.3856 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 5.38 |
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
| tt_025C_1v80 | 2 | 51.2 | 62.0 | 22.86 | 39.05 |
| tt_025C_1v80 | 10 | 61.4 | 71.5 | 23.92 | 40.46 |
| tt_025C_1v80 | 40 | 95.1 | 98.7 | 24.15 | 41.98 |
| ss_100C_1v60 | 2 | 72.3 | 83.3 | 18.84 | 31.17 |
| ss_100C_1v60 | 10 | 86.4 | 97.7 | 19.69 | 32.31 |
| ss_100C_1v60 | 40 | 130.2 | 136.1 | 19.97 | 33.70 |
| ff_n40C_1v95 | 2 | 39.3 | 51.4 | 26.04 | 45.85 |
| ff_n40C_1v95 | 10 | 48.0 | 58.7 | 26.84 | 47.00 |
| ff_n40C_1v95 | 40 | 78.8 | 79.5 | 27.00 | 49.50 |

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
