# urow333__inv_2

![layout](img/inv_2.svg) ![symbol](img/inv_2.sym.svg)

Size 1.44 x 3.33 um (3 sites of urow333_site), area 4.7952 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 7.86 |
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
| tt_025C_1v80 | 2 | 27.6 | 13.5 | 14.54 | -11.45 |
| tt_025C_1v80 | 10 | 46.8 | 24.5 | 18.40 | -10.52 |
| tt_025C_1v80 | 40 | 113.5 | 53.2 | 17.62 | -9.43 |
| ss_100C_1v60 | 2 | 33.5 | 21.3 | 12.34 | -8.70 |
| ss_100C_1v60 | 10 | 57.3 | 34.3 | 12.49 | -7.62 |
| ss_100C_1v60 | 40 | 142.9 | 74.3 | 13.14 | -7.13 |
| ff_n40C_1v95 | 2 | 24.4 | 7.7 | 17.95 | -13.84 |
| ff_n40C_1v95 | 10 | 41.8 | 17.5 | 19.59 | -12.46 |
| ff_n40C_1v95 | 40 | 101.4 | 40.9 | 19.01 | -11.30 |
| tt_100C_1v80 | 2 | 25.1 | 14.3 | 17.45 | -10.98 |
| tt_100C_1v80 | 10 | 43.6 | 26.0 | 15.86 | -9.84 |
| tt_100C_1v80 | 40 | 105.9 | 57.7 | 19.59 | -8.84 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.5919 |
| ss_100C_1v60 | 2.9167 |
| ff_n40C_1v95 | 0.1869 |
| tt_100C_1v80 | 23.7051 |

## Devices (schematic netlist)

```
.subckt urow333__inv_2 A VGND VNB VPB VPWR Y
XMP0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 m=1
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.95 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
