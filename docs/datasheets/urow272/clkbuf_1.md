# urow272__clkbuf_1

![layout](img/clkbuf_1.svg) ![symbol](img/clkbuf_1.sym.svg)

Size 2.30 x 2.72 um (5 sites of urow272_site), area 6.2560 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 2.93 |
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
| tt_025C_1v80 | 2 | 60.2 | 65.6 | 1.72 | 11.72 |
| tt_025C_1v80 | 10 | 105.6 | 103.3 | 2.97 | 11.82 |
| tt_025C_1v80 | 40 | 272.0 | 235.1 | 2.31 | 12.44 |
| ss_100C_1v60 | 2 | 87.5 | 91.9 | 1.73 | 8.77 |
| ss_100C_1v60 | 10 | 145.9 | 151.7 | 1.66 | 9.57 |
| ss_100C_1v60 | 40 | 358.4 | 364.8 | 2.32 | 10.01 |
| ff_n40C_1v95 | 2 | 46.5 | 53.2 | 1.54 | 13.32 |
| ff_n40C_1v95 | 10 | 87.8 | 80.4 | 2.81 | 14.27 |
| ff_n40C_1v95 | 40 | 239.3 | 173.7 | 1.50 | 14.02 |
| tt_100C_1v80 | 2 | 61.2 | 65.1 | 1.82 | 12.24 |
| tt_100C_1v80 | 10 | 103.6 | 106.6 | 2.23 | 12.89 |
| tt_100C_1v80 | 40 | 257.7 | 252.6 | 2.36 | 13.12 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.5513 |
| ss_100C_1v60 | 2.8688 |
| ff_n40C_1v95 | 0.1669 |
| tt_100C_1v80 | 20.8624 |

## Devices (schematic netlist)

```
.subckt urow272__clkbuf_1 A VGND VNB VPB VPWR X
XMP0 VPWR A n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMP1 VPWR n1 X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
