# urow333__clkbuf_8

![layout](img/clkbuf_8.svg) ![symbol](img/clkbuf_8.sym.svg)

Size 5.76 x 3.33 um (12 sites of urow333_site), area 19.1808 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 8.23 |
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
| tt_025C_1v80 | 2 | 52.3 | 86.1 | 40.71 | 66.38 |
| tt_025C_1v80 | 10 | 58.2 | 93.2 | 41.55 | 67.47 |
| tt_025C_1v80 | 40 | 76.4 | 111.6 | 43.71 | 69.39 |
| ss_100C_1v60 | 2 | 71.9 | 117.6 | 33.24 | 51.33 |
| ss_100C_1v60 | 10 | 80.1 | 127.3 | 34.21 | 52.34 |
| ss_100C_1v60 | 40 | 104.3 | 153.2 | 36.85 | 54.13 |
| ff_n40C_1v95 | 2 | 40.9 | 71.0 | 46.57 | 81.27 |
| ff_n40C_1v95 | 10 | 45.8 | 76.7 | 48.10 | 78.74 |
| ff_n40C_1v95 | 40 | 61.5 | 91.5 | 51.13 | 79.49 |
| tt_100C_1v80 | 2 | 53.9 | 84.0 | 42.68 | 74.55 |
| tt_100C_1v80 | 10 | 60.0 | 91.0 | 44.50 | 73.20 |
| tt_100C_1v80 | 40 | 77.8 | 110.3 | 45.38 | 71.98 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 2.8519 |
| ss_100C_1v60 | 14.4288 |
| ff_n40C_1v95 | 0.8174 |
| tt_100C_1v80 | 118.0656 |

## Devices (schematic netlist)

```
.subckt urow333__clkbuf_8 A VGND VNB VPB VPWR X
XMP0 VPWR A n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 m=1
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.95 nf=1 m=1
XMP1 VPWR n1 X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1 m=1
XMN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.04 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
