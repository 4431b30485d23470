# urow272__inv_2

![layout](img/inv_2.svg) ![symbol](img/inv_2.sym.svg)

Size 1.84 x 2.72 um (4 sites of urow272_site), area 5.0048 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 6.02 |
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
| tt_025C_1v80 | 2 | 28.3 | 16.4 | 12.25 | -9.25 |
| tt_025C_1v80 | 10 | 52.0 | 30.9 | 12.80 | -8.16 |
| tt_025C_1v80 | 40 | 136.1 | 73.1 | 12.82 | -7.48 |
| ss_100C_1v60 | 2 | 34.4 | 25.2 | 11.31 | -7.00 |
| ss_100C_1v60 | 10 | 64.0 | 44.0 | 11.60 | -6.24 |
| ss_100C_1v60 | 40 | 171.4 | 106.7 | 10.56 | -5.64 |
| ff_n40C_1v95 | 2 | 25.3 | 10.2 | 13.71 | -11.11 |
| ff_n40C_1v95 | 10 | 47.1 | 22.8 | 14.32 | -9.38 |
| ff_n40C_1v95 | 40 | 123.4 | 54.9 | 16.86 | -8.59 |
| tt_100C_1v80 | 2 | 25.6 | 17.5 | 11.37 | -8.87 |
| tt_100C_1v80 | 10 | 48.2 | 33.0 | 15.02 | -7.87 |
| tt_100C_1v80 | 40 | 125.8 | 79.6 | 13.96 | -7.84 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.5511 |
| ss_100C_1v60 | 2.8761 |
| ff_n40C_1v95 | 0.1651 |
| tt_100C_1v80 | 20.9175 |

## Devices (schematic netlist)

```
.subckt urow272__inv_2 A VGND VNB VPB VPWR Y
XMP0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.3 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
