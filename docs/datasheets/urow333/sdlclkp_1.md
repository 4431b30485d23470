# urow333__sdlclkp_1

![layout](img/sdlclkp_1.svg) ![symbol](img/sdlclkp_1.sym.svg)

Size 12.48 x 3.33 um (26 sites of urow333_site), area 41.5584 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| CLK | input | clock | 15.82 |
| GATE | input | signal | 4.52 |
| SCE | input | signal | 4.51 |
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
| tt_025C_1v80 | GCLK | CLK (combinational) | 2 | 60.7 | 62.5 | 0.07 | 53.59 |
| tt_025C_1v80 | GCLK | CLK (combinational) | 10 | 87.6 | 78.6 | 0.32 | 54.00 |
| tt_025C_1v80 | GCLK | CLK (combinational) | 40 | 179.6 | 121.6 | 1.22 | 54.62 |
| ss_100C_1v60 | GCLK | CLK (combinational) | 2 | 90.6 | 85.7 | 2.19 | 43.04 |
| ss_100C_1v60 | GCLK | CLK (combinational) | 10 | 127.1 | 108.8 | 2.16 | 41.93 |
| ss_100C_1v60 | GCLK | CLK (combinational) | 40 | 246.5 | 172.5 | 2.59 | 43.99 |
| ff_n40C_1v95 | GCLK | CLK (combinational) | 2 | 44.9 | 51.0 | -2.16 | 63.72 |
| ff_n40C_1v95 | GCLK | CLK (combinational) | 10 | 68.0 | 63.5 | -1.38 | 63.48 |
| ff_n40C_1v95 | GCLK | CLK (combinational) | 40 | 149.7 | 95.7 | -0.57 | 62.44 |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | CLK | min_pulse_width | CLK | - | 236.1 |
| tt_025C_1v80 | GATE | setup_rising | CLK | 167.7 | 189.5 |
| tt_025C_1v80 | GATE | hold_rising | CLK | -69.8 | -171.8 |
| tt_025C_1v80 | SCE | setup_rising | CLK | 167.8 | 190.7 |
| tt_025C_1v80 | SCE | hold_rising | CLK | -69.8 | -172.6 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | - | 327.9 |
| ss_100C_1v60 | GATE | setup_rising | CLK | 254.6 | 262.6 |
| ss_100C_1v60 | GATE | hold_rising | CLK | -113.2 | -237.7 |
| ss_100C_1v60 | SCE | setup_rising | CLK | 254.8 | 262.7 |
| ss_100C_1v60 | SCE | hold_rising | CLK | -113.2 | -238.9 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | - | 192.3 |
| ff_n40C_1v95 | GATE | setup_rising | CLK | 125.1 | 150.6 |
| ff_n40C_1v95 | GATE | hold_rising | CLK | -47.6 | -136.5 |
| ff_n40C_1v95 | SCE | setup_rising | CLK | 125.3 | 151.8 |
| ff_n40C_1v95 | SCE | hold_rising | CLK | -47.6 | -137.1 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.4544 |
| ss_100C_1v60 | 7.5127 |
| ff_n40C_1v95 | 0.5793 |

## Devices (schematic netlist)

```
.subckt urow333__sdlclkp_1 CLK GATE SCE VGND VNB VPB VPWR GCLK
XMP0 CKB CLK VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN0 CKB CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMN2a X CKB n2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.85 nf=1 m=1
XMN2g n2 GATE VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.85 nf=1 m=1
XMN2s n2 SCE VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.85 nf=1 m=1
XMP2ka X CLK pa1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMP2sa pa1 SCE pa2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMP2ga pa2 GATE VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMP2kb X CLK pb1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMP2gb pb1 GATE pb2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMP2sb pb2 SCE VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMP1a p1 M VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN1a n1 M VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP1b X CKB p1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN1b X CLK n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP3 M X VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN3 M X VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.85 nf=1 m=1
XMN4a0a nn00 M VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP4a0a NB M VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN4b0a NB CLK nn00 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP4b0a NB CLK VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN4a0b nn01 M VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP4a0b NB M VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN4b0b NB CLK nn01 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP4b0b NB CLK VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMP5f0 GCLK NB VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN5f0 GCLK NB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP5f1 GCLK NB VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN5f1 GCLK NB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
