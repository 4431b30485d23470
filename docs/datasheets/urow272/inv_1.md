# urow272__inv_1

![layout](img/inv_1.svg) ![symbol](img/inv_1.sym.svg)

Size 1.84 x 2.72 um (4 sites of urow272_site), area 5.0048 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 4.75 |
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
| tt_025C_1v80 | 2 | 26.6 | 24.7 | 10.84 | -8.67 |
| tt_025C_1v80 | 10 | 50.5 | 49.1 | 10.74 | -8.30 |
| tt_025C_1v80 | 40 | 133.5 | 131.6 | 10.69 | -7.20 |
| ss_100C_1v60 | 2 | 32.4 | 35.9 | 8.76 | -6.85 |
| ss_100C_1v60 | 10 | 61.8 | 70.8 | 9.09 | -4.75 |
| ss_100C_1v60 | 40 | 167.8 | 195.6 | 9.27 | -5.78 |
| ff_n40C_1v95 | 2 | 23.5 | 17.4 | 12.75 | -10.53 |
| ff_n40C_1v95 | 10 | 45.7 | 37.1 | 12.96 | -9.65 |
| ff_n40C_1v95 | 40 | 121.3 | 97.6 | 13.54 | -8.90 |
| tt_100C_1v80 | 2 | 23.7 | 26.6 | 11.48 | -8.40 |
| tt_100C_1v80 | 10 | 46.6 | 53.2 | 12.27 | -7.77 |
| tt_100C_1v80 | 40 | 123.4 | 145.0 | 12.95 | -7.96 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.5464 |
| ss_100C_1v60 | 2.8639 |
| ff_n40C_1v95 | 0.1612 |
| tt_100C_1v80 | 20.8487 |

## Devices (schematic netlist)

```
.subckt urow272__inv_1 A VGND VNB VPB VPWR Y
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=1 m=1
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
