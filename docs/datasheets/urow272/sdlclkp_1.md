# urow272__sdlclkp_1

![layout](img/sdlclkp_1.svg) ![symbol](img/sdlclkp_1.sym.svg)

Size 11.50 x 2.72 um (25 sites of urow272_site), area 31.2800 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| CLK | input | clock |  |
| GATE | input | signal |  |
| SCE | input | signal |  |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| GCLK | output | clock |  |

## Function

Not yet characterised: a clocked family whose Liberty comes with its own characterisation (see docs/latch.md, docs/domino.md). The Verilog model is `cells/urow272/sdlclkp_1/sdlclkp_1.v`.

## Devices (schematic netlist)

```
.subckt urow272__sdlclkp_1 CLK GATE SCE VGND VNB VPB VPWR GCLK
XMP0 CKB CLK VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN0 CKB CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP2a X CLK p2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN2a X CKB n2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP2b p2 ENB VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN2b n2 ENB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP1a p1 M VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN1a n1 M VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP1b X CKB p1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN1b X CLK n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP3 M X VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN3 M X VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMN4a0a nn00 X VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP4a0a NB X VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN4b0a NB CLK nn00 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP4b0a NB CLK VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN4a0b nn01 X VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP4a0b NB X VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN4b0b NB CLK nn01 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP4b0b NB CLK VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMP5f0 GCLK NB VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN5f0 GCLK NB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP5f1 GCLK NB VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN5f1 GCLK NB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMN6a ENB GATE VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMN6b ENB SCE VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP6a VPWR GATE p6 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMP6b p6 SCE ENB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
