# urow272__inv_16

![layout](img/inv_16.svg) ![symbol](img/inv_16.sym.svg)

Size 8.28 x 2.72 um (18 sites of urow272_site), area 22.5216 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 48.03 |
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
| tt_025C_1v80 | 2 | 22.4 | 12.1 | 105.08 | -76.27 |
| tt_025C_1v80 | 10 | 25.9 | 14.6 | 100.49 | -73.64 |
| tt_025C_1v80 | 40 | 37.8 | 22.8 | 98.42 | -66.93 |
| ss_100C_1v60 | 2 | 27.2 | 20.3 | 81.27 | -58.46 |
| ss_100C_1v60 | 10 | 31.5 | 23.3 | 78.82 | -55.54 |
| ss_100C_1v60 | 40 | 46.0 | 33.1 | 78.35 | -49.66 |
| ff_n40C_1v95 | 2 | 19.9 | 6.3 | 117.50 | -90.69 |
| ff_n40C_1v95 | 10 | 23.1 | 8.6 | 112.78 | -88.08 |
| ff_n40C_1v95 | 40 | 34.1 | 15.9 | 111.08 | -81.24 |
| tt_100C_1v80 | 2 | 20.0 | 13.0 | 89.32 | -72.88 |
| tt_100C_1v80 | 10 | 23.3 | 15.7 | 97.54 | -70.59 |
| tt_100C_1v80 | 40 | 34.8 | 24.2 | 102.85 | -65.85 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 4.1641 |
| ss_100C_1v60 | 22.8155 |
| ff_n40C_1v95 | 1.0338 |
| tt_100C_1v80 | 167.0956 |

## Devices (schematic netlist)

```
.subckt urow272__inv_16 A VGND VNB VPB VPWR Y
XMP0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=1 m=1
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10.4 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
