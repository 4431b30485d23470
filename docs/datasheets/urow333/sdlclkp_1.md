# urow333__sdlclkp_1

![layout](img/sdlclkp_1.svg) ![symbol](img/sdlclkp_1.sym.svg)

Size 12.48 x 3.33 um (26 sites of urow333_site), area 41.5584 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| CLK | input | clock | 15.51 |
| GATE | input | signal | 4.95 |
| SCE | input | signal | 4.93 |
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
| tt_025C_1v80 | GCLK | CLK (combinational) | 2 | 60.7 | 62.5 | 1.48 | 53.96 |
| tt_025C_1v80 | GCLK | CLK (combinational) | 10 | 87.6 | 78.6 | 1.63 | 54.14 |
| tt_025C_1v80 | GCLK | CLK (combinational) | 40 | 179.7 | 121.6 | 2.92 | 56.51 |
| ss_100C_1v60 | GCLK | CLK (combinational) | 2 | 90.6 | 85.7 | 2.10 | 42.74 |
| ss_100C_1v60 | GCLK | CLK (combinational) | 10 | 127.1 | 108.8 | 2.80 | 45.50 |
| ss_100C_1v60 | GCLK | CLK (combinational) | 40 | 246.8 | 172.5 | 3.74 | 43.09 |
| ff_n40C_1v95 | GCLK | CLK (combinational) | 2 | 44.9 | 51.0 | -1.66 | 63.08 |
| ff_n40C_1v95 | GCLK | CLK (combinational) | 10 | 68.1 | 63.5 | -1.26 | 63.25 |
| ff_n40C_1v95 | GCLK | CLK (combinational) | 40 | 149.8 | 95.7 | -0.14 | 64.15 |
| tt_100C_1v80 | GCLK | CLK (combinational) | 2 | 63.0 | 60.5 | 0.24 | 55.42 |
| tt_100C_1v80 | GCLK | CLK (combinational) | 10 | 89.1 | 77.6 | 7.16 | 55.29 |
| tt_100C_1v80 | GCLK | CLK (combinational) | 40 | 174.9 | 124.8 | 2.46 | 56.32 |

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
| tt_100C_1v80 | CLK | min_pulse_width | CLK | - | 238.3 |
| tt_100C_1v80 | GATE | setup_rising | CLK | 175.6 | 177.7 |
| tt_100C_1v80 | GATE | hold_rising | CLK | -80.2 | -159.7 |
| tt_100C_1v80 | SCE | setup_rising | CLK | 175.9 | 178.8 |
| tt_100C_1v80 | SCE | hold_rising | CLK | -80.3 | -160.3 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.4544 |
| ss_100C_1v60 | 7.5127 |
| ff_n40C_1v95 | 0.5793 |
| tt_100C_1v80 | 51.8992 |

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
