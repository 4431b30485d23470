# urow272__clkbuf_4

![layout](img/clkbuf_4.svg) ![symbol](img/clkbuf_4.sym.svg)

Size 4.14 x 2.72 um (9 sites of urow272_site), area 11.2608 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 5.57 |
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
| tt_025C_1v80 | 2 | 56.4 | 64.2 | 10.91 | 31.60 |
| tt_025C_1v80 | 10 | 69.9 | 77.3 | 11.25 | 27.97 |
| tt_025C_1v80 | 40 | 112.9 | 114.1 | 12.70 | 30.89 |
| ss_100C_1v60 | 2 | 82.9 | 87.6 | 9.22 | 24.72 |
| ss_100C_1v60 | 10 | 101.6 | 107.2 | 10.16 | 23.72 |
| ss_100C_1v60 | 40 | 157.7 | 165.0 | 10.84 | 26.09 |
| ff_n40C_1v95 | 2 | 43.0 | 53.4 | 12.05 | 35.68 |
| ff_n40C_1v95 | 10 | 54.4 | 63.5 | 12.90 | 36.05 |
| ff_n40C_1v95 | 40 | 93.1 | 90.5 | 12.51 | 36.69 |
| tt_100C_1v80 | 2 | 58.0 | 62.4 | 10.10 | 32.25 |
| tt_100C_1v80 | 10 | 71.4 | 76.4 | 12.34 | 32.33 |
| tt_100C_1v80 | 40 | 112.0 | 116.8 | 13.00 | 34.16 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.6246 |
| ss_100C_1v60 | 8.5742 |
| ff_n40C_1v95 | 0.4664 |
| tt_100C_1v80 | 62.5474 |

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
