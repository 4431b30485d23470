# urow333__domor8_cd_1

![layout](img/domor8_cd_1.svg) ![symbol](img/domor8_cd_1.sym.svg)

Size 8.16 x 3.33 um (17 sites of urow333_site), area 27.1728 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A0 | input | signal |  |
| A1 | input | signal |  |
| A2 | input | signal |  |
| A3 | input | signal |  |
| A4 | input | signal |  |
| A5 | input | signal |  |
| A6 | input | signal |  |
| A7 | input | signal |  |
| CLK | input | clock |  |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| X | output | signal |  |

## Function

Not yet characterised: a clocked family whose Liberty comes with its own characterisation (see docs/latch.md, docs/domino.md). The Verilog model is `build/urow333/cells/domor8_cd_1/domor8_cd_1.v`.

## Devices (schematic netlist)

```
.subckt urow333__domor8_cd_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK VGND VNB VPB VPWR X
XMP VPWR CLK dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.875 nf=1 m=1
XMK1 VPWR X dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.525 nf=1 m=1
XMN0 dyn A0 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMN1 dyn A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMN2 dyn A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMN3 dyn A3 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMN4 dyn A4 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMN5 dyn A5 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMN6 dyn A6 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMN7 dyn A7 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP2 VPWR CLK dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.875 nf=1 m=1
XMIP VPWR dyn X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMIN X dyn VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
