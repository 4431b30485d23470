# urow272__buf_4

![layout](img/buf_4.svg) ![symbol](img/buf_4.sym.svg)

Size 4.14 x 2.72 um (9 sites of urow272_site), area 11.2608 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 5.30 |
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
| tt_025C_1v80 | 2 | 62.0 | 62.5 | 13.37 | 32.85 |
| tt_025C_1v80 | 10 | 75.4 | 72.6 | 14.06 | 36.87 |
| tt_025C_1v80 | 40 | 118.8 | 98.5 | 15.54 | 36.76 |
| ss_100C_1v60 | 2 | 91.5 | 83.9 | 10.00 | 26.96 |
| ss_100C_1v60 | 10 | 110.2 | 98.0 | 11.45 | 28.65 |
| ss_100C_1v60 | 40 | 167.0 | 135.7 | 13.11 | 28.21 |
| ff_n40C_1v95 | 2 | 47.3 | 52.3 | 14.97 | 39.09 |
| ff_n40C_1v95 | 10 | 58.7 | 60.4 | 15.48 | 41.77 |
| ff_n40C_1v95 | 40 | 97.5 | 80.5 | 17.92 | 42.32 |
| tt_100C_1v80 | 2 | 64.0 | 60.2 | 14.54 | 37.97 |
| tt_100C_1v80 | 10 | 77.3 | 70.8 | 14.95 | 37.70 |
| tt_100C_1v80 | 40 | 118.2 | 99.0 | 17.44 | 39.20 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.6275 |
| ss_100C_1v60 | 8.5975 |
| ff_n40C_1v95 | 0.4667 |
| tt_100C_1v80 | 62.6681 |

## Devices (schematic netlist)

```
.subckt urow272__buf_4 A VGND VNB VPB VPWR X
XMP0 VPWR A n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 m=1
XMP1 VPWR n1 X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 m=1
XMN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.6 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
