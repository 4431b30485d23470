# urow333__clkbuf_1

![layout](img/clkbuf_1.svg) ![symbol](img/clkbuf_1.sym.svg)

Size 2.40 x 3.33 um (5 sites of urow333_site), area 7.9920 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 3.70 |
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
| tt_025C_1v80 | 2 | 53.6 | 60.6 | 2.53 | 15.87 |
| tt_025C_1v80 | 10 | 89.9 | 86.4 | 2.77 | 15.96 |
| tt_025C_1v80 | 40 | 222.4 | 171.9 | 3.53 | 16.18 |
| ss_100C_1v60 | 2 | 75.7 | 82.4 | 2.45 | 12.02 |
| ss_100C_1v60 | 10 | 122.3 | 120.6 | 2.86 | 13.25 |
| ss_100C_1v60 | 40 | 290.8 | 250.2 | 3.51 | 13.60 |
| ff_n40C_1v95 | 2 | 41.3 | 49.5 | 2.37 | 17.02 |
| ff_n40C_1v95 | 10 | 73.7 | 68.9 | 3.72 | 19.65 |
| ff_n40C_1v95 | 40 | 192.3 | 131.5 | 2.44 | 18.63 |
| tt_100C_1v80 | 2 | 54.7 | 59.9 | 2.84 | 17.02 |
| tt_100C_1v80 | 10 | 88.8 | 88.1 | 2.43 | 16.54 |
| tt_100C_1v80 | 40 | 212.6 | 183.0 | 3.29 | 17.31 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.5913 |
| ss_100C_1v60 | 2.9027 |
| ff_n40C_1v95 | 0.1885 |
| tt_100C_1v80 | 23.6209 |

## Devices (schematic netlist)

```
.subckt urow333__clkbuf_1 A VGND VNB VPB VPWR X
XMP0 VPWR A n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMP1 VPWR n1 X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
