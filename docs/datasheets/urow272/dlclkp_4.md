# urow272__dlclkp_4

![layout](img/dlclkp_4.svg) ![symbol](img/dlclkp_4.sym.svg)

Size 21.16 x 2.72 um (46 sites of urow272_site), area 57.5552 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| CLK | input | clock | 28.17 |
| GATE | input | signal | 2.21 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| GCLK | output | clock |  |

## Function

An integrated clock gate (latch_posedge): an enable latch, open while CLK is low, holds GATE; GCLK = CLK & latched enable, so GCLK pulses only in cycles whose enable was set before CLK rose.

- statetable: `L L : - : L, L H : - : H, H - : - : N`
- GCLK = (CLK*M0)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded); `-` where the arc has no such edge.

| corner | output | arc | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | GCLK | CLK (combinational) | 2 | 59.4 | 58.5 | 13.29 | 112.62 |
| tt_025C_1v80 | GCLK | CLK (combinational) | 10 | 69.4 | 65.8 | 21.34 | 112.42 |
| tt_025C_1v80 | GCLK | CLK (combinational) | 40 | 100.2 | 85.7 | 14.14 | 114.01 |
| ss_100C_1v60 | GCLK | CLK (combinational) | 2 | 92.9 | 81.7 | 14.50 | 90.65 |
| ss_100C_1v60 | GCLK | CLK (combinational) | 10 | 107.7 | 92.6 | 21.46 | 90.51 |
| ss_100C_1v60 | GCLK | CLK (combinational) | 40 | 150.6 | 123.0 | 22.13 | 90.90 |
| ff_n40C_1v95 | GCLK | CLK (combinational) | 2 | 42.2 | 45.7 | 12.91 | 130.08 |
| ff_n40C_1v95 | GCLK | CLK (combinational) | 10 | 49.8 | 51.3 | 16.04 | 128.72 |
| ff_n40C_1v95 | GCLK | CLK (combinational) | 40 | 74.1 | 65.9 | 16.72 | 132.64 |
| tt_100C_1v80 | GCLK | CLK (combinational) | 2 | 61.6 | 56.4 | 23.89 | 118.20 |
| tt_100C_1v80 | GCLK | CLK (combinational) | 10 | 71.7 | 64.1 | 17.96 | 120.46 |
| tt_100C_1v80 | GCLK | CLK (combinational) | 40 | 101.5 | 85.5 | 22.58 | 119.61 |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | CLK | min_pulse_width | CLK | - | 269.5 |
| tt_025C_1v80 | GATE | setup_rising | CLK | 195.8 | 219.9 |
| tt_025C_1v80 | GATE | hold_rising | CLK | -84.2 | -194.4 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | - | 393.3 |
| ss_100C_1v60 | GATE | setup_rising | CLK | 312.1 | 305.9 |
| ss_100C_1v60 | GATE | hold_rising | CLK | -145.0 | -268.9 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | - | 206.0 |
| ff_n40C_1v95 | GATE | setup_rising | CLK | 137.1 | 170.1 |
| ff_n40C_1v95 | GATE | hold_rising | CLK | -55.7 | -151.7 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | - | 272.8 |
| tt_100C_1v80 | GATE | setup_rising | CLK | 203.4 | 209.6 |
| tt_100C_1v80 | GATE | hold_rising | CLK | -94.6 | -183.7 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 2.8565 |
| ss_100C_1v60 | 17.0281 |
| ff_n40C_1v95 | 0.8573 |
| tt_100C_1v80 | 111.7703 |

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
