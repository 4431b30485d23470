# urow333__sdlclkp_1

![layout](img/sdlclkp_1.svg) ![symbol](img/sdlclkp_1.sym.svg)

Size 12.48 x 3.33 um (26 sites of urow333_site), area 41.5584 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| CLK | input | clock | 11.42 |
| GATE | input | signal | 2.51 |
| SCE | input | signal | 2.66 |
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
| tt_025C_1v80 | GCLK | CLK (combinational) | 2 | 60.1 | 61.7 | 8.97 | 44.23 |
| tt_025C_1v80 | GCLK | CLK (combinational) | 10 | 87.5 | 78.0 | 8.87 | 45.19 |
| tt_025C_1v80 | GCLK | CLK (combinational) | 40 | 179.0 | 121.1 | 9.68 | 45.46 |
| ss_100C_1v60 | GCLK | CLK (combinational) | 2 | 89.4 | 85.4 | 8.10 | 35.73 |
| ss_100C_1v60 | GCLK | CLK (combinational) | 10 | 126.9 | 107.3 | 8.30 | 36.29 |
| ss_100C_1v60 | GCLK | CLK (combinational) | 40 | 244.3 | 173.0 | 8.90 | 36.83 |
| ff_n40C_1v95 | GCLK | CLK (combinational) | 2 | 44.9 | 50.5 | 9.80 | 51.40 |
| ff_n40C_1v95 | GCLK | CLK (combinational) | 10 | 68.1 | 62.2 | 11.39 | 51.50 |
| ff_n40C_1v95 | GCLK | CLK (combinational) | 40 | 148.8 | 95.3 | 10.91 | 52.26 |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | CLK | min_pulse_width | CLK | - | 316.9 |
| tt_025C_1v80 | GATE | setup_rising | CLK | 329.3 | 203.4 |
| tt_025C_1v80 | GATE | hold_rising | CLK | -246.4 | -139.9 |
| tt_025C_1v80 | SCE | setup_rising | CLK | 324.0 | 192.4 |
| tt_025C_1v80 | SCE | hold_rising | CLK | -240.9 | -128.7 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | - | 420.6 |
| ss_100C_1v60 | GATE | setup_rising | CLK | 461.7 | 301.0 |
| ss_100C_1v60 | GATE | hold_rising | CLK | -353.9 | -199.1 |
| ss_100C_1v60 | SCE | setup_rising | CLK | 453.5 | 287.1 |
| ss_100C_1v60 | SCE | hold_rising | CLK | -345.9 | -183.3 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | - | 261.6 |
| ff_n40C_1v95 | GATE | setup_rising | CLK | 259.9 | 156.9 |
| ff_n40C_1v95 | GATE | hold_rising | CLK | -190.4 | -110.1 |
| ff_n40C_1v95 | SCE | setup_rising | CLK | 256.7 | 145.5 |
| ff_n40C_1v95 | SCE | hold_rising | CLK | -187.3 | -103.1 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.6871 |
| ss_100C_1v60 | 8.4506 |
| ff_n40C_1v95 | 0.6384 |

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
