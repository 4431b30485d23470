# urow272__clkbuf_8

![layout](img/clkbuf_8.svg) ![symbol](img/clkbuf_8.sym.svg)

Size 5.98 x 2.72 um (13 sites of urow272_site), area 16.2656 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 5.98 |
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
| tt_025C_1v80 | 2 | 57.1 | 88.3 | 31.72 | 47.39 |
| tt_025C_1v80 | 10 | 64.8 | 97.7 | 32.55 | 50.98 |
| tt_025C_1v80 | 40 | 87.6 | 122.0 | 34.27 | 51.74 |
| ss_100C_1v60 | 2 | 80.7 | 122.1 | 26.55 | 38.93 |
| ss_100C_1v60 | 10 | 91.4 | 135.5 | 28.04 | 38.79 |
| ss_100C_1v60 | 40 | 121.9 | 171.8 | 28.02 | 42.09 |
| ff_n40C_1v95 | 2 | 44.3 | 73.4 | 36.67 | 59.57 |
| ff_n40C_1v95 | 10 | 50.6 | 80.8 | 37.18 | 59.40 |
| ff_n40C_1v95 | 40 | 70.6 | 99.8 | 38.65 | 61.65 |
| tt_100C_1v80 | 2 | 58.8 | 85.8 | 33.85 | 54.98 |
| tt_100C_1v80 | 10 | 66.5 | 95.3 | 32.81 | 55.28 |
| tt_100C_1v80 | 40 | 88.8 | 121.2 | 34.77 | 56.27 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 2.6508 |
| ss_100C_1v60 | 14.2558 |
| ff_n40C_1v95 | 0.7090 |
| tt_100C_1v80 | 104.2477 |

## Devices (schematic netlist)

```
.subckt urow272__clkbuf_8 A VGND VNB VPB VPWR X
XMP0 VPWR A n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.3 nf=1 m=1
XMP1 VPWR n1 X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 m=1
XMN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.36 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
