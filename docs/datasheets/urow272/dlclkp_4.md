# urow272__dlclkp_4

![layout](img/dlclkp_4.svg) ![symbol](img/dlclkp_4.sym.svg)

Size 21.16 x 2.72 um (46 sites of urow272_site), area 57.5552 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| CLK | input | clock |  |
| GATE | input | signal |  |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| GCLK | output | clock |  |

## Function

Not yet characterised: a clocked family whose Liberty comes with its own characterisation (see docs/latch.md, docs/domino.md). The Verilog model is `cells/urow272/dlclkp_4/dlclkp_4.v`.

## Devices (schematic netlist)

```
.subckt urow272__dlclkp_4 CLK GATE VGND VNB VPB VPWR GCLK
XMP0 CKB CLK VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN0 CKB CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP2a X CLK p2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN2a X CKB n2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP2b p2 GATE VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN2b n2 GATE VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP1a p1 M VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN1a n1 M VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP1b X CKB p1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN1b X CLK n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP3 M X VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN3 M X VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP3b M X VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN3b M X VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMN4a0a nn0a M VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP4a0a VPWR M NB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN4b0a NB CLK nn0a VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP4b0a VPWR CLK NB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN4a0b nn0b M VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP4a0b VPWR M NB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN4b0b NB CLK nn0b VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP4b0b VPWR CLK NB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN4a1a nn1a M VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP4a1a VPWR M NB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN4b1a NB CLK nn1a VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP4b1a VPWR CLK NB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN4a1b nn1b M VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP4a1b VPWR M NB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN4b1b NB CLK nn1b VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP4b1b VPWR CLK NB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMP5f0 VPWR NB GCLK VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN5f0 GCLK NB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP5f1 VPWR NB GCLK VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN5f1 GCLK NB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP5f2 VPWR NB GCLK VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN5f2 GCLK NB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP5f3 VPWR NB GCLK VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN5f3 GCLK NB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP5f4 VPWR NB GCLK VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN5f4 GCLK NB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP5f5 VPWR NB GCLK VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN5f5 GCLK NB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP5f6 VPWR NB GCLK VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN5f6 GCLK NB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP5f7 VPWR NB GCLK VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN5f7 GCLK NB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMN4a2a nn2a M VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP4a2a NB M VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN4b2a NB CLK nn2a VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP4b2a NB CLK VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN4a2b nn2b M VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP4a2b NB M VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN4b2b NB CLK nn2b VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP4b2b NB CLK VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN4a3a nn3a M VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP4a3a NB M VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN4b3a NB CLK nn3a VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP4b3a NB CLK VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN4a3b nn3b M VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP4a3b NB M VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN4b3b NB CLK nn3b VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP4b3b NB CLK VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
