# urow333__dlclkp_1

![layout](img/dlclkp_1.svg) ![symbol](img/dlclkp_1.sym.svg)

Size 10.08 x 3.33 um (21 sites of urow333_site), area 33.5664 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| CLK | input | clock | 13.96 |
| GATE | input | signal | 2.85 |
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
| tt_025C_1v80 | GCLK | CLK (combinational) | 2 | 60.8 | 62.5 | 3.26 | 47.12 |
| tt_025C_1v80 | GCLK | CLK (combinational) | 10 | 87.7 | 78.5 | 7.13 | 50.24 |
| tt_025C_1v80 | GCLK | CLK (combinational) | 40 | 179.7 | 121.5 | 4.73 | 49.89 |
| ss_100C_1v60 | GCLK | CLK (combinational) | 2 | 90.8 | 85.6 | 3.43 | 43.90 |
| ss_100C_1v60 | GCLK | CLK (combinational) | 10 | 127.4 | 108.7 | 4.37 | 38.99 |
| ss_100C_1v60 | GCLK | CLK (combinational) | 40 | 247.0 | 172.4 | 6.66 | 41.70 |
| ff_n40C_1v95 | GCLK | CLK (combinational) | 2 | 45.0 | 50.9 | 1.23 | 54.65 |
| ff_n40C_1v95 | GCLK | CLK (combinational) | 10 | 68.1 | 63.5 | 3.00 | 58.89 |
| ff_n40C_1v95 | GCLK | CLK (combinational) | 40 | 149.9 | 95.6 | 3.48 | 58.45 |
| tt_100C_1v80 | GCLK | CLK (combinational) | 2 | 63.1 | 60.4 | 6.40 | 52.41 |
| tt_100C_1v80 | GCLK | CLK (combinational) | 10 | 89.2 | 77.6 | 6.84 | 51.59 |
| tt_100C_1v80 | GCLK | CLK (combinational) | 40 | 175.0 | 124.7 | 6.12 | 50.32 |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | CLK | min_pulse_width | CLK | - | 226.0 |
| tt_025C_1v80 | GATE | setup_rising | CLK | 149.4 | 178.6 |
| tt_025C_1v80 | GATE | hold_rising | CLK | -58.1 | -157.5 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | - | 313.5 |
| ss_100C_1v60 | GATE | setup_rising | CLK | 227.5 | 244.2 |
| ss_100C_1v60 | GATE | hold_rising | CLK | -97.0 | -215.9 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | - | 185.0 |
| ff_n40C_1v95 | GATE | setup_rising | CLK | 111.9 | 144.7 |
| ff_n40C_1v95 | GATE | hold_rising | CLK | -39.5 | -128.3 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | - | 227.1 |
| tt_100C_1v80 | GATE | setup_rising | CLK | 154.1 | 169.7 |
| tt_100C_1v80 | GATE | hold_rising | CLK | -66.2 | -148.5 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.4090 |
| ss_100C_1v60 | 7.1722 |
| ff_n40C_1v95 | 0.5198 |
| tt_100C_1v80 | 50.6851 |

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
