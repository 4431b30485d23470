# urow333__inv_16

![layout](img/inv_16.svg) ![symbol](img/inv_16.sym.svg)

Size 7.68 x 3.33 um (16 sites of urow333_site), area 25.5744 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 64.68 |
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
| tt_025C_1v80 | 2 | 22.6 | 10.0 | 140.59 | -95.40 |
| tt_025C_1v80 | 10 | 25.5 | 12.0 | 132.69 | -92.37 |
| tt_025C_1v80 | 40 | 35.3 | 18.3 | 124.84 | -84.49 |
| ss_100C_1v60 | 2 | 27.5 | 17.4 | 97.11 | -72.73 |
| ss_100C_1v60 | 10 | 31.0 | 19.7 | 98.72 | -70.23 |
| ss_100C_1v60 | 40 | 42.8 | 26.8 | 104.97 | -63.62 |
| ff_n40C_1v95 | 2 | 19.9 | 4.7 | 134.99 | -112.04 |
| ff_n40C_1v95 | 10 | 22.5 | 6.5 | 138.57 | -109.29 |
| ff_n40C_1v95 | 40 | 31.5 | 12.1 | 143.69 | -101.87 |
| tt_100C_1v80 | 2 | 20.4 | 10.9 | 139.14 | -90.70 |
| tt_100C_1v80 | 10 | 23.2 | 12.9 | 138.41 | -88.13 |
| tt_100C_1v80 | 40 | 32.6 | 19.4 | 133.74 | -81.20 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 4.4909 |
| ss_100C_1v60 | 23.1403 |
| ff_n40C_1v95 | 1.2081 |
| tt_100C_1v80 | 189.3955 |

## Devices (schematic netlist)

```
.subckt urow333__inv_16 A VGND VNB VPB VPWR Y
XMP0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=1 m=1
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=15.6 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
