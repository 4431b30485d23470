# urow333__clkbuf_2

![layout](img/clkbuf_2.svg) ![symbol](img/clkbuf_2.sym.svg)

Size 2.88 x 3.33 um (6 sites of urow333_site), area 9.5904 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 3.49 |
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
| tt_025C_1v80 | 2 | 59.4 | 70.7 | 9.83 | 23.85 |
| tt_025C_1v80 | 10 | 78.7 | 87.0 | 10.49 | 23.96 |
| tt_025C_1v80 | 40 | 145.8 | 133.3 | 10.62 | 23.42 |
| ss_100C_1v60 | 2 | 84.7 | 96.3 | 8.58 | 18.20 |
| ss_100C_1v60 | 10 | 110.4 | 119.6 | 8.66 | 19.44 |
| ss_100C_1v60 | 40 | 196.3 | 188.6 | 10.64 | 19.53 |
| ff_n40C_1v95 | 2 | 45.6 | 57.9 | 10.60 | 26.34 |
| ff_n40C_1v95 | 10 | 62.3 | 70.7 | 11.36 | 27.21 |
| ff_n40C_1v95 | 40 | 122.3 | 105.4 | 11.41 | 28.11 |
| tt_100C_1v80 | 2 | 61.2 | 69.1 | 10.39 | 24.83 |
| tt_100C_1v80 | 10 | 80.0 | 86.6 | 10.90 | 24.78 |
| tt_100C_1v80 | 40 | 143.0 | 137.6 | 12.45 | 25.21 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.8838 |
| ss_100C_1v60 | 4.3496 |
| ff_n40C_1v95 | 0.2790 |
| tt_100C_1v80 | 35.4259 |

## Devices (schematic netlist)

```
.subckt urow333__clkbuf_2 A VGND VNB VPB VPWR X
XMP0 VPWR A n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMP1 VPWR n1 X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 m=1
XMN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.26 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
