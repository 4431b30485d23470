# urow272__inv_1

![layout](img/inv_1.svg) ![symbol](img/inv_1.sym.svg)

Size 1.38 x 2.72 um (3 sites of urow272_site), area 3.7536 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 2.45 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Y | output | signal |  |

## Function

- Y = (!A)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (pJ, the net's own C V^2/2 excluded).

| corner | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 2 | 36.4 | 22.2 | 10.05 | -4.16 |
| tt_025C_1v80 | 10 | 82.0 | 46.2 | 23.13 | -16.88 |
| tt_025C_1v80 | 40 | 247.4 | 128.1 | 72.00 | -65.33 |
| ss_100C_1v60 | 2 | 44.5 | 31.8 | 8.13 | -3.10 |
| ss_100C_1v60 | 10 | 102.1 | 65.6 | 18.58 | -13.16 |
| ss_100C_1v60 | 40 | 313.9 | 189.8 | 57.13 | -51.45 |
| ff_n40C_1v95 | 2 | 32.6 | 15.0 | 11.53 | -5.03 |
| ff_n40C_1v95 | 10 | 74.2 | 34.8 | 27.08 | -20.02 |
| ff_n40C_1v95 | 40 | 225.1 | 95.4 | 84.27 | -76.91 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.2780 |
| ss_100C_1v60 | 1.4417 |
| ff_n40C_1v95 | 0.0854 |

## Devices (schematic netlist)

```
.subckt urow272__inv_1 A VGND VNB VPB VPWR Y
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 m=1
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
