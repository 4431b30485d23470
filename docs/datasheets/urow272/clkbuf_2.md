# urow272__clkbuf_2

![layout](img/clkbuf_2.svg) ![symbol](img/clkbuf_2.sym.svg)

Size 2.76 x 2.72 um (6 sites of urow272_site), area 7.5072 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 2.77 |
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
| tt_025C_1v80 | 2 | 63.0 | 70.9 | 6.49 | 16.77 |
| tt_025C_1v80 | 10 | 87.8 | 93.9 | 6.76 | 15.50 |
| tt_025C_1v80 | 40 | 171.8 | 162.6 | 6.41 | 16.58 |
| ss_100C_1v60 | 2 | 93.2 | 97.8 | 5.46 | 12.74 |
| ss_100C_1v60 | 10 | 126.8 | 133.0 | 5.43 | 14.07 |
| ss_100C_1v60 | 40 | 234.7 | 242.5 | 6.07 | 13.56 |
| ff_n40C_1v95 | 2 | 48.1 | 58.6 | 7.19 | 18.79 |
| ff_n40C_1v95 | 10 | 69.7 | 75.9 | 7.70 | 18.85 |
| ff_n40C_1v95 | 40 | 146.2 | 125.2 | 8.26 | 19.53 |
| tt_100C_1v80 | 2 | 64.8 | 69.2 | 6.40 | 16.81 |
| tt_100C_1v80 | 10 | 88.9 | 94.1 | 7.45 | 17.43 |
| tt_100C_1v80 | 40 | 167.3 | 169.7 | 6.91 | 17.66 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.8237 |
| ss_100C_1v60 | 4.2976 |
| ff_n40C_1v95 | 0.2465 |
| tt_100C_1v80 | 31.2868 |

## Devices (schematic netlist)

```
.subckt urow272__clkbuf_2 A VGND VNB VPB VPWR X
XMP0 VPWR A n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMP1 VPWR n1 X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
XMN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
