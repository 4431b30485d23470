# urow272__inv_1

![layout](img/inv_1.svg) ![symbol](img/inv_1.sym.svg)

Size 1.84 x 2.72 um (4 sites of urow272_site), area 5.0048 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 2.42 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Y | output | signal |  |

## Function

- Y = (!A)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded).

| corner | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 2 | 37.1 | 22.2 | 6.67 | -1.01 |
| tt_025C_1v80 | 10 | 82.0 | 46.2 | 6.95 | -0.69 |
| tt_025C_1v80 | 40 | 247.4 | 128.1 | 7.17 | -0.54 |
| ss_100C_1v60 | 2 | 45.3 | 32.5 | 5.49 | -0.59 |
| ss_100C_1v60 | 10 | 102.1 | 65.6 | 5.82 | -0.36 |
| ss_100C_1v60 | 40 | 313.9 | 189.8 | 5.96 | -0.25 |
| ff_n40C_1v95 | 2 | 33.1 | 15.5 | 7.67 | -1.37 |
| ff_n40C_1v95 | 10 | 74.2 | 34.8 | 8.06 | -1.02 |
| ff_n40C_1v95 | 40 | 225.1 | 95.4 | 8.25 | -0.85 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.2780 |
| ss_100C_1v60 | 1.4417 |
| ff_n40C_1v95 | 0.0854 |

## Devices (schematic netlist)

```
.subckt urow272__inv_1 A VGND VNB VPB VPWR Y
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=1 m=1
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
