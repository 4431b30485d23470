# urow272__clkbuf_16

![layout](img/clkbuf_16.svg) ![symbol](img/clkbuf_16.sym.svg)

Size 11.04 x 2.72 um (24 sites of urow272_site), area 30.0288 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 14.98 |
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
| tt_025C_1v80 | 2 | 51.1 | 77.8 | 57.78 | 103.01 |
| tt_025C_1v80 | 10 | 54.7 | 82.2 | 60.71 | 104.02 |
| tt_025C_1v80 | 40 | 67.0 | 96.2 | 64.36 | 106.34 |
| ss_100C_1v60 | 2 | 72.2 | 107.2 | 48.22 | 89.60 |
| ss_100C_1v60 | 10 | 77.2 | 113.5 | 49.32 | 87.52 |
| ss_100C_1v60 | 40 | 93.9 | 134.0 | 52.07 | 84.30 |
| ff_n40C_1v95 | 2 | 39.4 | 64.6 | 67.88 | 127.37 |
| ff_n40C_1v95 | 10 | 42.5 | 68.1 | 68.55 | 125.72 |
| ff_n40C_1v95 | 40 | 53.0 | 79.2 | 70.92 | 126.04 |
| tt_100C_1v80 | 2 | 52.6 | 75.5 | 62.46 | 113.74 |
| tt_100C_1v80 | 10 | 56.2 | 80.0 | 63.12 | 114.91 |
| tt_100C_1v80 | 40 | 68.4 | 94.6 | 64.09 | 116.04 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 5.4873 |
| ss_100C_1v60 | 29.8805 |
| ff_n40C_1v95 | 1.3950 |
| tt_100C_1v80 | 218.8665 |

## Devices (schematic netlist)

```
.subckt urow272__clkbuf_16 A VGND VNB VPB VPWR X
XMP0 VPWR A n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 m=1
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.25 nf=1 m=1
XMP1 VPWR n1 X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=1 m=1
XMN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6.72 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
