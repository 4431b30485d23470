# urow333__clkbuf_16

![layout](img/clkbuf_16.svg) ![symbol](img/clkbuf_16.sym.svg)

Size 10.56 x 3.33 um (22 sites of urow333_site), area 35.1648 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 20.53 |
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
| tt_025C_1v80 | 2 | 47.0 | 75.9 | 76.14 | 138.51 |
| tt_025C_1v80 | 10 | 49.8 | 79.2 | 77.18 | 141.02 |
| tt_025C_1v80 | 40 | 59.5 | 89.8 | 80.44 | 140.41 |
| ss_100C_1v60 | 2 | 64.7 | 103.3 | 62.28 | 112.40 |
| ss_100C_1v60 | 10 | 68.5 | 107.8 | 64.01 | 110.69 |
| ss_100C_1v60 | 40 | 81.6 | 122.5 | 68.38 | 111.40 |
| ff_n40C_1v95 | 2 | 36.5 | 62.7 | 87.74 | 169.43 |
| ff_n40C_1v95 | 10 | 38.8 | 65.3 | 87.04 | 167.47 |
| ff_n40C_1v95 | 40 | 47.1 | 73.8 | 88.03 | 165.50 |
| tt_100C_1v80 | 2 | 48.4 | 73.9 | 80.29 | 153.99 |
| tt_100C_1v80 | 10 | 51.3 | 77.2 | 81.08 | 154.75 |
| tt_100C_1v80 | 40 | 60.9 | 88.1 | 83.62 | 159.06 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 5.9099 |
| ss_100C_1v60 | 30.2472 |
| ff_n40C_1v95 | 1.6228 |
| tt_100C_1v80 | 247.8970 |

## Devices (schematic netlist)

```
.subckt urow333__clkbuf_16 A VGND VNB VPB VPWR X
XMP0 VPWR A n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=6.25 nf=1 m=1
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.875 nf=1 m=1
XMP1 VPWR n1 X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=1 m=1
XMN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10.08 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
