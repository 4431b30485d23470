# urow333__decap_4

![layout](img/decap_4.svg) ![symbol](img/decap_4.sym.svg)

Size 1.92 x 3.33 um (4 sites of urow333_site), area 6.3936 um^2.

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
| tt_025C_1v80 | 0.0420 |
| ss_100C_1v60 | 0.0333 |
| ff_n40C_1v95 | 0.0487 |
| tt_100C_1v80 | 0.0421 |

## Devices (schematic netlist)

```
.subckt urow333__decap_4 VGND VNB VPB VPWR
XMPD n2 n2 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMN0 lo n2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMP0 hi lo VPWR VPB sky130_fd_pr__pfet_01v8 L=0.45 W=1.25 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
