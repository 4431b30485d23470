# urow333__dlclkp_1

![layout](img/dlclkp_1.svg) ![symbol](img/dlclkp_1.sym.svg)

Size 9.12 x 3.33 um (19 sites of urow333_site), area 30.3696 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| CLK | input | clock | 13.64 |
| GATE | input | signal | 2.90 |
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
| tt_025C_1v80 | GCLK | CLK (combinational) | 2 | 60.8 | 62.5 | 3.46 | 49.77 |
| tt_025C_1v80 | GCLK | CLK (combinational) | 10 | 87.8 | 78.5 | 3.69 | 50.66 |
| tt_025C_1v80 | GCLK | CLK (combinational) | 40 | 180.0 | 121.4 | 5.42 | 50.86 |
| ss_100C_1v60 | GCLK | CLK (combinational) | 2 | 90.8 | 85.5 | 6.04 | 40.13 |
| ss_100C_1v60 | GCLK | CLK (combinational) | 10 | 127.3 | 108.5 | 4.00 | 40.40 |
| ss_100C_1v60 | GCLK | CLK (combinational) | 40 | 246.8 | 172.1 | 5.14 | 41.53 |
| ff_n40C_1v95 | GCLK | CLK (combinational) | 2 | 45.1 | 51.0 | 2.43 | 58.04 |
| ff_n40C_1v95 | GCLK | CLK (combinational) | 10 | 68.2 | 63.4 | 3.14 | 58.88 |
| ff_n40C_1v95 | GCLK | CLK (combinational) | 40 | 150.0 | 95.6 | 3.68 | 59.77 |
| tt_100C_1v80 | GCLK | CLK (combinational) | 2 | 63.1 | 60.4 | 5.30 | 50.51 |
| tt_100C_1v80 | GCLK | CLK (combinational) | 10 | 89.2 | 77.5 | 7.08 | 51.59 |
| tt_100C_1v80 | GCLK | CLK (combinational) | 40 | 175.0 | 124.6 | 6.26 | 50.60 |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | CLK | min_pulse_width | CLK | - | 225.6 |
| tt_025C_1v80 | GATE | setup_rising | CLK | 148.8 | 178.5 |
| tt_025C_1v80 | GATE | hold_rising | CLK | -58.1 | -157.6 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | - | 313.0 |
| ss_100C_1v60 | GATE | setup_rising | CLK | 226.6 | 244.2 |
| ss_100C_1v60 | GATE | hold_rising | CLK | -97.0 | -215.8 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | - | 184.7 |
| ff_n40C_1v95 | GATE | setup_rising | CLK | 111.3 | 144.7 |
| ff_n40C_1v95 | GATE | hold_rising | CLK | -39.5 | -128.3 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | - | 226.6 |
| tt_100C_1v80 | GATE | setup_rising | CLK | 153.7 | 169.7 |
| tt_100C_1v80 | GATE | hold_rising | CLK | -66.2 | -148.5 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.4252 |
| ss_100C_1v60 | 7.1844 |
| ff_n40C_1v95 | 0.5389 |
| tt_100C_1v80 | 50.7006 |

## Devices (schematic netlist)

```
.subckt urow333__dlclkp_1 CLK GATE VGND VNB VPB VPWR GCLK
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
