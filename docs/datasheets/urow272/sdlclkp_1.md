# urow272__sdlclkp_1

![layout](img/sdlclkp_1.svg) ![symbol](img/sdlclkp_1.sym.svg)

Size 11.96 x 2.72 um (26 sites of urow272_site), area 32.5312 um^2.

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
XMN2a X CKB n2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.565 nf=1 m=1
XMN2g n2 GATE VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.565 nf=1 m=1
XMN2s n2 SCE VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.565 nf=1 m=1
XMP2ka X CLK pa1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMP2sa pa1 SCE pa2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMP2ga pa2 GATE VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMP2kb X CLK pb1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMP2gb pb1 GATE pb2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMP2sb pb2 SCE VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMP1a p1 M VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN1a n1 M VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP1b X CKB p1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN1b X CLK n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP3 M X VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN3 M X VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.565 nf=1 m=1
XMN4a0a nn00 M VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP4a0a NB M VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN4b0a NB CLK nn00 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP4b0a NB CLK VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN4a0b nn01 M VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP4a0b NB M VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN4b0b NB CLK nn01 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP4b0b NB CLK VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMP5f0 GCLK NB VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN5f0 GCLK NB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP5f1 GCLK NB VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN5f1 GCLK NB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
