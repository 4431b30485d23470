# urow272__sdlclkp_1

![layout](img/sdlclkp_1.svg) ![symbol](img/sdlclkp_1.sym.svg)

Size 11.96 x 2.72 um (26 sites of urow272_site), area 32.5312 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| CLK | input | clock | 9.19 |
| GATE | input | signal | 1.90 |
| SCE | input | signal | 2.02 |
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
| tt_025C_1v80 | GCLK | CLK (combinational) | 2 | 67.9 | 64.8 | 6.17 | 35.29 |
| tt_025C_1v80 | GCLK | CLK (combinational) | 10 | 101.1 | 86.4 | 6.29 | 35.82 |
| tt_025C_1v80 | GCLK | CLK (combinational) | 40 | 213.7 | 150.1 | 6.73 | 36.20 |
| ss_100C_1v60 | GCLK | CLK (combinational) | 2 | 104.9 | 91.6 | 5.53 | 28.44 |
| ss_100C_1v60 | GCLK | CLK (combinational) | 10 | 153.1 | 125.9 | 5.90 | 28.91 |
| ss_100C_1v60 | GCLK | CLK (combinational) | 40 | 300.6 | 224.2 | 6.44 | 29.02 |
| ff_n40C_1v95 | GCLK | CLK (combinational) | 2 | 48.8 | 50.5 | 6.54 | 40.90 |
| ff_n40C_1v95 | GCLK | CLK (combinational) | 10 | 75.5 | 66.0 | 7.28 | 41.36 |
| ff_n40C_1v95 | GCLK | CLK (combinational) | 40 | 165.5 | 112.0 | 7.37 | 41.54 |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | CLK | min_pulse_width | CLK | - | 316.3 |
| tt_025C_1v80 | GATE | setup_rising | CLK | 330.1 | 216.9 |
| tt_025C_1v80 | GATE | hold_rising | CLK | -251.7 | -139.3 |
| tt_025C_1v80 | SCE | setup_rising | CLK | 324.4 | 206.0 |
| tt_025C_1v80 | SCE | hold_rising | CLK | -246.2 | -128.3 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | - | 443.5 |
| ss_100C_1v60 | GATE | setup_rising | CLK | 490.8 | 338.6 |
| ss_100C_1v60 | GATE | hold_rising | CLK | -369.5 | -201.6 |
| ss_100C_1v60 | SCE | setup_rising | CLK | 480.2 | 322.4 |
| ss_100C_1v60 | SCE | hold_rising | CLK | -358.8 | -185.6 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | - | 245.7 |
| ff_n40C_1v95 | GATE | setup_rising | CLK | 243.9 | 158.2 |
| ff_n40C_1v95 | GATE | hold_rising | CLK | -185.9 | -108.6 |
| ff_n40C_1v95 | SCE | setup_rising | CLK | 240.8 | 149.4 |
| ff_n40C_1v95 | SCE | hold_rising | CLK | -180.6 | -99.8 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.1850 |
| ss_100C_1v60 | 6.3020 |
| ff_n40C_1v95 | 0.5080 |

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
