# urow272__dlclkp_1

![layout](img/dlclkp_1.svg) ![symbol](img/dlclkp_1.sym.svg)

Size 9.66 x 2.72 um (21 sites of urow272_site), area 26.2752 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| CLK | input | clock | 10.96 |
| GATE | input | signal | 2.25 |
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
| tt_025C_1v80 | GCLK | CLK (combinational) | 2 | 68.2 | 65.0 | 3.09 | 38.90 |
| tt_025C_1v80 | GCLK | CLK (combinational) | 10 | 101.5 | 86.7 | -0.84 | 40.18 |
| tt_025C_1v80 | GCLK | CLK (combinational) | 40 | 214.6 | 150.0 | 3.42 | 41.66 |
| ss_100C_1v60 | GCLK | CLK (combinational) | 2 | 106.5 | 91.3 | 1.09 | 30.52 |
| ss_100C_1v60 | GCLK | CLK (combinational) | 10 | 153.1 | 124.4 | 1.41 | 34.26 |
| ss_100C_1v60 | GCLK | CLK (combinational) | 40 | 303.7 | 224.2 | 3.70 | 32.54 |
| ff_n40C_1v95 | GCLK | CLK (combinational) | 2 | 48.8 | 50.6 | 0.54 | 46.02 |
| ff_n40C_1v95 | GCLK | CLK (combinational) | 10 | 74.9 | 66.6 | 2.46 | 44.63 |
| ff_n40C_1v95 | GCLK | CLK (combinational) | 40 | 166.0 | 112.1 | 1.03 | 47.33 |
| tt_100C_1v80 | GCLK | CLK (combinational) | 2 | 70.6 | 63.1 | 2.42 | 39.36 |
| tt_100C_1v80 | GCLK | CLK (combinational) | 10 | 102.9 | 86.5 | 4.50 | 40.94 |
| tt_100C_1v80 | GCLK | CLK (combinational) | 40 | 208.0 | 156.1 | 5.60 | 40.23 |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | CLK | min_pulse_width | CLK | - | 232.9 |
| tt_025C_1v80 | GATE | setup_rising | CLK | 157.9 | 175.8 |
| tt_025C_1v80 | GATE | hold_rising | CLK | -67.7 | -155.6 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | - | 336.1 |
| ss_100C_1v60 | GATE | setup_rising | CLK | 252.6 | 245.2 |
| ss_100C_1v60 | GATE | hold_rising | CLK | -117.8 | -215.6 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | - | 179.7 |
| ff_n40C_1v95 | GATE | setup_rising | CLK | 110.0 | 136.7 |
| ff_n40C_1v95 | GATE | hold_rising | CLK | -44.0 | -121.4 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | - | 234.4 |
| tt_100C_1v80 | GATE | setup_rising | CLK | 163.3 | 166.6 |
| tt_100C_1v80 | GATE | hold_rising | CLK | -75.7 | -146.3 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.9863 |
| ss_100C_1v60 | 5.3544 |
| ff_n40C_1v95 | 0.4104 |
| tt_100C_1v80 | 34.2445 |

## Devices (schematic netlist)

```
.subckt urow272__dlclkp_1 CLK GATE VGND VNB VPB VPWR GCLK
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
