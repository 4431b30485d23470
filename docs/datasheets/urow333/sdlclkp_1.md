# urow333__sdlclkp_1

![layout](img/sdlclkp_1.svg) ![symbol](img/sdlclkp_1.sym.svg)

Size 11.04 x 3.33 um (23 sites of urow333_site), area 36.7632 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| CLK | input | clock | 15.68 |
| GATE | input | signal | 4.84 |
| SCE | input | signal | 4.82 |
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
| tt_025C_1v80 | GCLK | CLK (combinational) | 2 | 60.8 | 62.6 | 2.94 | 53.12 |
| tt_025C_1v80 | GCLK | CLK (combinational) | 10 | 87.7 | 78.5 | 1.22 | 55.38 |
| tt_025C_1v80 | GCLK | CLK (combinational) | 40 | 179.8 | 121.4 | 0.69 | 54.75 |
| ss_100C_1v60 | GCLK | CLK (combinational) | 2 | 90.7 | 85.7 | 1.56 | 43.28 |
| ss_100C_1v60 | GCLK | CLK (combinational) | 10 | 127.2 | 108.6 | 0.47 | 44.82 |
| ss_100C_1v60 | GCLK | CLK (combinational) | 40 | 246.7 | 172.2 | 3.73 | 41.94 |
| ff_n40C_1v95 | GCLK | CLK (combinational) | 2 | 45.1 | 51.0 | -2.27 | 63.07 |
| ff_n40C_1v95 | GCLK | CLK (combinational) | 10 | 68.2 | 63.5 | -0.73 | 64.00 |
| ff_n40C_1v95 | GCLK | CLK (combinational) | 40 | 150.1 | 95.6 | -1.10 | 64.00 |
| tt_100C_1v80 | GCLK | CLK (combinational) | 2 | 63.1 | 60.5 | 3.24 | 55.06 |
| tt_100C_1v80 | GCLK | CLK (combinational) | 10 | 89.1 | 77.6 | 2.34 | 50.89 |
| tt_100C_1v80 | GCLK | CLK (combinational) | 40 | 175.1 | 124.7 | 3.45 | 53.60 |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | CLK | min_pulse_width | CLK | - | 234.6 |
| tt_025C_1v80 | GATE | setup_rising | CLK | 165.7 | 187.0 |
| tt_025C_1v80 | GATE | hold_rising | CLK | -68.6 | -169.3 |
| tt_025C_1v80 | SCE | setup_rising | CLK | 166.0 | 188.1 |
| tt_025C_1v80 | SCE | hold_rising | CLK | -68.5 | -170.0 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | - | 325.6 |
| ss_100C_1v60 | GATE | setup_rising | CLK | 251.4 | 257.7 |
| ss_100C_1v60 | GATE | hold_rising | CLK | -110.8 | -233.8 |
| ss_100C_1v60 | SCE | setup_rising | CLK | 251.6 | 258.9 |
| ss_100C_1v60 | SCE | hold_rising | CLK | -111.8 | -234.8 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | - | 191.4 |
| ff_n40C_1v95 | GATE | setup_rising | CLK | 123.9 | 149.3 |
| ff_n40C_1v95 | GATE | hold_rising | CLK | -46.5 | -134.8 |
| ff_n40C_1v95 | SCE | setup_rising | CLK | 124.0 | 149.3 |
| ff_n40C_1v95 | SCE | hold_rising | CLK | -46.4 | -135.3 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | - | 236.5 |
| tt_100C_1v80 | GATE | setup_rising | CLK | 173.5 | 175.2 |
| tt_100C_1v80 | GATE | hold_rising | CLK | -79.0 | -157.3 |
| tt_100C_1v80 | SCE | setup_rising | CLK | 173.9 | 176.3 |
| tt_100C_1v80 | SCE | hold_rising | CLK | -79.0 | -158.0 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.4706 |
| ss_100C_1v60 | 7.5244 |
| ff_n40C_1v95 | 0.5984 |
| tt_100C_1v80 | 51.9142 |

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
