# urow333__conb_1

![layout](img/conb_1.svg) ![symbol](img/conb_1.sym.svg)

Size 1.92 x 3.33 um (4 sites of urow333_site), area 6.3936 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| HI | output | signal |  |
| LO | output | signal |  |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |

## Function

- HI = 1
- LO = 0

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.0582 |
| ss_100C_1v60 | 0.0461 |
| ff_n40C_1v95 | 0.0678 |
| tt_100C_1v80 | 0.0583 |

## Devices (schematic netlist)

```
.subckt urow333__conb_1 HI LO VGND VNB VPB VPWR
XMPD n2 n2 VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMN0 LO n2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMP0 HI LO VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
