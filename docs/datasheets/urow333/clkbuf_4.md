# urow333__clkbuf_4

![layout](img/clkbuf_4.svg) ![symbol](img/clkbuf_4.sym.svg)

Size 4.32 x 3.33 um (9 sites of urow333_site), area 14.3856 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 6.84 |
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
| tt_025C_1v80 | 2 | 51.1 | 62.1 | 15.65 | 39.72 |
| tt_025C_1v80 | 10 | 61.6 | 71.7 | 16.51 | 40.67 |
| tt_025C_1v80 | 40 | 95.9 | 97.6 | 17.53 | 43.15 |
| ss_100C_1v60 | 2 | 72.3 | 83.3 | 13.25 | 31.63 |
| ss_100C_1v60 | 10 | 86.6 | 97.0 | 13.89 | 32.20 |
| ss_100C_1v60 | 40 | 131.1 | 134.9 | 15.85 | 35.34 |
| ff_n40C_1v95 | 2 | 39.3 | 51.4 | 17.35 | 46.72 |
| ff_n40C_1v95 | 10 | 48.1 | 59.1 | 18.07 | 46.48 |
| ff_n40C_1v95 | 40 | 78.5 | 78.9 | 19.79 | 48.95 |
| tt_100C_1v80 | 2 | 52.7 | 60.3 | 16.73 | 41.72 |
| tt_100C_1v80 | 10 | 63.2 | 70.6 | 17.41 | 42.41 |
| tt_100C_1v80 | 40 | 95.8 | 98.9 | 18.61 | 44.13 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.7448 |
| ss_100C_1v60 | 8.6741 |
| ff_n40C_1v95 | 0.5313 |
| tt_100C_1v80 | 70.8211 |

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
