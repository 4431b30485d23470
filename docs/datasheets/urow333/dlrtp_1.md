# urow333__dlrtp_1

![layout](img/dlrtp_1.svg) ![symbol](img/dlrtp_1.sym.svg)

Size 8.64 x 3.33 um (18 sites of urow333_site), area 28.7712 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| D | input | signal |  |
| GATE | input | clock |  |
| RESET_B | input | signal |  |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Q | output | signal |  |

## Function

Not yet characterised: a clocked family whose Liberty comes with its own characterisation (see docs/latch.md, docs/domino.md). The Verilog model is `build/urow333/cells/dlrtp_1/dlrtp_1.v`.

## Devices (schematic netlist)

```
.subckt urow333__dlrtp_1 D GATE RESET_B VGND VNB VPB VPWR Q
XMP1a p1 D VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN1a n1 D VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP1b X GB p1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN1b X GATE n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP0 GB GATE VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN0 GB GATE VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP2a X GATE p2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN2a X GB n2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP2b p2 Q VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN2b n2 Q VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMN3a Q X VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.35 nf=1 m=1
XMN3b Q RST VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.35 nf=1 m=1
XMP3a p3 X Q VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.8 nf=1 m=1
XMP3b VPWR RST p3 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.8 nf=1 m=1
XMP7 VPWR RESET_B RST VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN7 RST RESET_B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
