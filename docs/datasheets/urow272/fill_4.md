# urow272__fill_4

![layout](img/fill_4.svg) ![symbol](img/fill_4.sym.svg)

Size 1.84 x 2.72 um (4 sites of urow272_site), area 5.0048 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |

## Function

No signal pins: the cell serves the row (wells, rails, fill or decoupling).

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.0032 |
| ss_100C_1v60 | 0.0026 |
| ff_n40C_1v95 | 0.0038 |
| tt_100C_1v80 | 0.0032 |

## Devices (schematic netlist)

```
.subckt urow272__fill_4 VGND VNB VPB VPWR
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
