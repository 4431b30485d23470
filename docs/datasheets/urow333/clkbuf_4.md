# urow333__clkbuf_4

![layout](img/clkbuf_4.svg) ![symbol](img/clkbuf_4.sym.svg)

Size 3.84 x 3.33 um (8 sites of urow333_site), area 12.7872 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 6.90 |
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
| tt_025C_1v80 | 2 | 50.8 | 61.7 | 14.42 | 37.11 |
| tt_025C_1v80 | 10 | 61.3 | 71.4 | 14.88 | 41.61 |
| tt_025C_1v80 | 40 | 95.7 | 97.3 | 16.91 | 41.82 |
| ss_100C_1v60 | 2 | 71.8 | 82.7 | 12.19 | 31.57 |
| ss_100C_1v60 | 10 | 86.1 | 96.4 | 13.70 | 31.81 |
| ss_100C_1v60 | 40 | 130.7 | 134.4 | 14.19 | 35.59 |
| ff_n40C_1v95 | 2 | 39.1 | 51.2 | 15.81 | 48.36 |
| ff_n40C_1v95 | 10 | 48.0 | 58.9 | 17.62 | 46.99 |
| ff_n40C_1v95 | 40 | 78.4 | 78.7 | 18.66 | 48.25 |
| tt_100C_1v80 | 2 | 52.4 | 59.9 | 15.56 | 42.07 |
| tt_100C_1v80 | 10 | 62.9 | 70.2 | 15.87 | 43.33 |
| tt_100C_1v80 | 40 | 95.5 | 98.5 | 17.62 | 43.20 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.7448 |
| ss_100C_1v60 | 8.6735 |
| ff_n40C_1v95 | 0.5313 |
| tt_100C_1v80 | 70.8203 |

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
