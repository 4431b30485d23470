# urow333__domor8_k3_1

![layout](img/domor8_k3_1.svg) ![symbol](img/domor8_k3_1.sym.svg)

Size 21.60 x 3.33 um (45 sites of urow333_site), area 71.9280 um^2.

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

Not yet characterised: a clocked family whose Liberty comes with its own characterisation (see docs/latch.md, docs/domino.md). The Verilog model is `build/urow333/cells/domor8_k3_1/domor8_k3_1.v`.

## Devices (schematic netlist)

```
.subckt urow333__domor8_k3_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK VGND VNB VPB VPWR X
XMP VPWR CLK dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.875 nf=1 m=1
XMK1 k1 X dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.525 nf=1 m=1
XMK2 k2 VGND k1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.525 nf=1 m=1
XMK3 VPWR VGND k2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.525 nf=1 m=1
XMN0 dyn A0 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.95 nf=1 m=1
XMN1 dyn A1 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.95 nf=1 m=1
XMN2 dyn A2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.95 nf=1 m=1
XMN3 dyn A3 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.95 nf=1 m=1
XMN4 dyn A4 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.95 nf=1 m=1
XMN5 dyn A5 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.95 nf=1 m=1
XMN6 dyn A6 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.95 nf=1 m=1
XMN7 dyn A7 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.95 nf=1 m=1
XMIP VPWR dyn X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 m=1
XMIN X dyn VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.52 nf=1 m=1
XMDN1 foot foot VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=7.8 nf=1 m=1
XMDN2 foot X VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
