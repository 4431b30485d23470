# urow333__dlclkp_4

![layout](img/dlclkp_4.svg) ![symbol](img/dlclkp_4.sym.svg)

Size 20.16 x 3.33 um (42 sites of urow333_site), area 67.1328 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| CLK | input | clock | 33.05 |
| GATE | input | signal | 2.76 |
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
| tt_025C_1v80 | GCLK | CLK (combinational) | 2 | 53.8 | 57.4 | 23.55 | 142.38 |
| tt_025C_1v80 | GCLK | CLK (combinational) | 10 | 61.7 | 62.9 | 29.29 | 142.68 |
| tt_025C_1v80 | GCLK | CLK (combinational) | 40 | 86.7 | 77.5 | 25.04 | 147.70 |
| ss_100C_1v60 | GCLK | CLK (combinational) | 2 | 80.5 | 78.4 | 27.52 | 115.38 |
| ss_100C_1v60 | GCLK | CLK (combinational) | 10 | 91.7 | 86.1 | 24.51 | 115.68 |
| ss_100C_1v60 | GCLK | CLK (combinational) | 40 | 125.4 | 107.3 | 29.93 | 120.79 |
| ff_n40C_1v95 | GCLK | CLK (combinational) | 2 | 39.3 | 46.9 | 28.70 | 166.47 |
| ff_n40C_1v95 | GCLK | CLK (combinational) | 10 | 45.9 | 51.3 | 29.78 | 166.55 |
| ff_n40C_1v95 | GCLK | CLK (combinational) | 40 | 67.4 | 62.7 | 31.24 | 168.09 |
| tt_100C_1v80 | GCLK | CLK (combinational) | 2 | 56.0 | 55.3 | 29.81 | 148.17 |
| tt_100C_1v80 | GCLK | CLK (combinational) | 10 | 63.9 | 61.0 | 30.08 | 147.32 |
| tt_100C_1v80 | GCLK | CLK (combinational) | 40 | 88.0 | 76.6 | 33.78 | 150.38 |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | CLK | min_pulse_width | CLK | - | 261.6 |
| tt_025C_1v80 | GATE | setup_rising | CLK | 185.8 | 222.7 |
| tt_025C_1v80 | GATE | hold_rising | CLK | -73.4 | -196.7 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | - | 366.4 |
| ss_100C_1v60 | GATE | setup_rising | CLK | 281.8 | 305.0 |
| ss_100C_1v60 | GATE | hold_rising | CLK | -119.4 | -268.5 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | - | 212.6 |
| ff_n40C_1v95 | GATE | setup_rising | CLK | 139.8 | 180.6 |
| ff_n40C_1v95 | GATE | hold_rising | CLK | -50.0 | -160.5 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | - | 264.0 |
| tt_100C_1v80 | GATE | setup_rising | CLK | 192.0 | 212.7 |
| tt_100C_1v80 | GATE | hold_rising | CLK | -82.7 | -186.0 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 4.3626 |
| ss_100C_1v60 | 23.1078 |
| ff_n40C_1v95 | 1.3102 |
| tt_100C_1v80 | 166.8880 |

## Devices (schematic netlist)

```
.subckt urow333__dlclkp_4 CLK GATE VGND VNB VPB VPWR GCLK
XMP0 CKB CLK VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN0 CKB CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP2a X CLK p2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN2a X CKB n2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP2b p2 GATE VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN2b n2 GATE VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP1a p1 M VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN1a n1 M VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP1b X CKB p1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN1b X CLK n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP3 M X VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN3 M X VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP3b M X VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN3b M X VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMN4a0a nn0a M VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP4a0a VPWR M NB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN4b0a NB CLK nn0a VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP4b0a VPWR CLK NB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN4a0b nn0b M VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP4a0b VPWR M NB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN4b0b NB CLK nn0b VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP4b0b VPWR CLK NB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN4a1a nn1a M VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP4a1a VPWR M NB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN4b1a NB CLK nn1a VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP4b1a VPWR CLK NB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN4a1b nn1b M VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP4a1b VPWR M NB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN4b1b NB CLK nn1b VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP4b1b VPWR CLK NB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMP5f0 VPWR NB GCLK VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN5f0 GCLK NB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP5f1 VPWR NB GCLK VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN5f1 GCLK NB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP5f2 VPWR NB GCLK VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN5f2 GCLK NB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP5f3 VPWR NB GCLK VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN5f3 GCLK NB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP5f4 VPWR NB GCLK VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN5f4 GCLK NB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP5f5 VPWR NB GCLK VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN5f5 GCLK NB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP5f6 VPWR NB GCLK VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN5f6 GCLK NB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP5f7 VPWR NB GCLK VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN5f7 GCLK NB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMN4a2a nn2a M VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP4a2a NB M VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN4b2a NB CLK nn2a VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP4b2a NB CLK VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN4a2b nn2b M VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP4a2b NB M VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN4b2b NB CLK nn2b VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP4b2b NB CLK VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN4a3a nn3a M VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP4a3a NB M VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN4b3a NB CLK nn3a VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP4b3a NB CLK VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN4a3b nn3b M VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP4a3b NB M VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN4b3b NB CLK nn3b VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP4b3b NB CLK VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
