# urow272__sdlclkp_1

![layout](img/sdlclkp_1.svg) ![symbol](img/sdlclkp_1.sym.svg)

Size 11.96 x 2.72 um (26 sites of urow272_site), area 32.5312 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| CLK | input | clock | 12.49 |
| GATE | input | signal | 3.71 |
| SCE | input | signal | 3.72 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| GCLK | output | clock |  |

## Function

An integrated clock gate (latch_posedge_precontrol): an enable latch, open while CLK is low, holds GATE | SCE; GCLK = CLK & latched enable, so GCLK pulses only in cycles whose enable was set before CLK rose.

- statetable: `L L L : - : L, L L H : - : H, L H L : - : H, L H H : - : H, H - - : - : N`
- GCLK = (CLK*M0)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded); `-` where the arc has no such edge.

| corner | output | arc | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | GCLK | CLK (combinational) | 2 | 68.0 | 65.0 | -1.04 | 39.68 |
| tt_025C_1v80 | GCLK | CLK (combinational) | 10 | 101.4 | 86.8 | 3.36 | 43.31 |
| tt_025C_1v80 | GCLK | CLK (combinational) | 40 | 214.3 | 150.0 | 3.46 | 43.59 |
| ss_100C_1v60 | GCLK | CLK (combinational) | 2 | 106.0 | 91.3 | -2.54 | 33.76 |
| ss_100C_1v60 | GCLK | CLK (combinational) | 10 | 152.7 | 124.4 | 3.31 | 35.32 |
| ss_100C_1v60 | GCLK | CLK (combinational) | 40 | 303.2 | 224.2 | 2.92 | 35.40 |
| ff_n40C_1v95 | GCLK | CLK (combinational) | 2 | 48.7 | 50.6 | -4.39 | 50.71 |
| ff_n40C_1v95 | GCLK | CLK (combinational) | 10 | 74.8 | 66.6 | -2.27 | 50.17 |
| ff_n40C_1v95 | GCLK | CLK (combinational) | 40 | 166.1 | 112.1 | -1.20 | 47.61 |
| tt_100C_1v80 | GCLK | CLK (combinational) | 2 | 70.4 | 63.1 | -0.28 | 41.82 |
| tt_100C_1v80 | GCLK | CLK (combinational) | 10 | 102.7 | 86.5 | -1.23 | 44.24 |
| tt_100C_1v80 | GCLK | CLK (combinational) | 40 | 207.8 | 156.1 | 1.50 | 45.28 |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | CLK | min_pulse_width | CLK | - | 244.1 |
| tt_025C_1v80 | GATE | setup_rising | CLK | 179.4 | 186.7 |
| tt_025C_1v80 | GATE | hold_rising | CLK | -81.8 | -169.6 |
| tt_025C_1v80 | SCE | setup_rising | CLK | 179.8 | 187.9 |
| tt_025C_1v80 | SCE | hold_rising | CLK | -81.7 | -170.7 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | - | 352.2 |
| ss_100C_1v60 | GATE | setup_rising | CLK | 284.5 | 260.1 |
| ss_100C_1v60 | GATE | hold_rising | CLK | -138.5 | -236.1 |
| ss_100C_1v60 | SCE | setup_rising | CLK | 285.3 | 262.4 |
| ss_100C_1v60 | SCE | hold_rising | CLK | -139.6 | -237.8 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | - | 187.3 |
| ff_n40C_1v95 | GATE | setup_rising | CLK | 125.1 | 143.8 |
| ff_n40C_1v95 | GATE | hold_rising | CLK | -53.4 | -130.0 |
| ff_n40C_1v95 | SCE | setup_rising | CLK | 125.4 | 143.9 |
| ff_n40C_1v95 | SCE | hold_rising | CLK | -53.4 | -130.7 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | - | 247.2 |
| tt_100C_1v80 | GATE | setup_rising | CLK | 188.9 | 174.6 |
| tt_100C_1v80 | GATE | hold_rising | CLK | -94.5 | -157.2 |
| tt_100C_1v80 | SCE | setup_rising | CLK | 189.2 | 175.8 |
| tt_100C_1v80 | SCE | hold_rising | CLK | -94.6 | -158.2 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.0458 |
| ss_100C_1v60 | 5.6769 |
| ff_n40C_1v95 | 0.4766 |
| tt_100C_1v80 | 35.4975 |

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
