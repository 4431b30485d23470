# urow272__dlrtp_1

![layout](img/dlrtp_1.svg) ![symbol](img/dlrtp_1.sym.svg)

Size 8.28 x 2.72 um (18 sites of urow272_site), area 22.5216 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| D | input | signal | 1.81 |
| GATE | input | clock | 3.80 |
| RESET_B | input | signal | 1.93 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Q | output | signal |  |

## Function

A D latch: Q follows D while the latch is open (GATE high) and holds while it is closed. RESET_B low clears it (Q = 0) whatever the enable.

- Liberty: `latch (IQ, IQ_N)`, enable `GATE`, data_in `D`, clear `!RESET_B`
- Q = IQ

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded); `-` where the arc has no such edge.

| corner | output | arc | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | Q | D (combinational) | 2 | 141.9 | 182.5 | 17.24 | 24.15 |
| tt_025C_1v80 | Q | D (combinational) | 10 | 208.9 | 213.2 | 17.50 | 24.74 |
| tt_025C_1v80 | Q | D (combinational) | 40 | 447.2 | 293.5 | 17.93 | 25.08 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 2 | 131.5 | 194.2 | 17.93 | 20.76 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 10 | 198.8 | 224.8 | 18.27 | 21.20 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 40 | 437.2 | 304.8 | 18.79 | 21.57 |
| tt_025C_1v80 | Q | RESET_B (clear) | 2 | 118.9 | 91.1 | 17.53 | 21.59 |
| tt_025C_1v80 | Q | RESET_B (clear) | 10 | 184.4 | 112.0 | 17.68 | 21.51 |
| tt_025C_1v80 | Q | RESET_B (clear) | 40 | 421.6 | 176.5 | 17.76 | 21.74 |
| ss_100C_1v60 | Q | D (combinational) | 2 | 223.5 | 270.3 | 14.23 | 19.15 |
| ss_100C_1v60 | Q | D (combinational) | 10 | 313.8 | 316.0 | 14.61 | 19.70 |
| ss_100C_1v60 | Q | D (combinational) | 40 | 635.0 | 436.8 | 14.90 | 19.93 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 2 | 202.8 | 293.4 | 14.90 | 16.65 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 10 | 294.1 | 340.0 | 15.23 | 16.97 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 40 | 616.1 | 460.6 | 15.64 | 17.31 |
| ss_100C_1v60 | Q | RESET_B (clear) | 2 | 170.7 | 130.9 | 14.35 | 17.44 |
| ss_100C_1v60 | Q | RESET_B (clear) | 10 | 260.6 | 161.5 | 14.46 | 17.59 |
| ss_100C_1v60 | Q | RESET_B (clear) | 40 | 580.1 | 262.5 | 14.61 | 17.60 |
| ff_n40C_1v95 | Q | D (combinational) | 2 | 100.7 | 134.3 | 19.33 | 28.58 |
| ff_n40C_1v95 | Q | D (combinational) | 10 | 153.1 | 157.1 | 19.43 | 28.85 |
| ff_n40C_1v95 | Q | D (combinational) | 40 | 341.2 | 216.8 | 20.23 | 29.19 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 2 | 94.8 | 137.9 | 20.10 | 24.28 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 10 | 147.0 | 159.5 | 20.28 | 24.46 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 40 | 335.6 | 219.2 | 21.20 | 24.77 |
| ff_n40C_1v95 | Q | RESET_B (clear) | 2 | 88.5 | 70.2 | 19.90 | 24.79 |
| ff_n40C_1v95 | Q | RESET_B (clear) | 10 | 139.9 | 84.8 | 20.26 | 24.88 |
| ff_n40C_1v95 | Q | RESET_B (clear) | 40 | 327.6 | 131.4 | 20.78 | 24.84 |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | D | setup_falling | GATE | 144.5 | 155.3 |
| tt_025C_1v80 | D | hold_falling | GATE | -86.9 | -111.2 |
| tt_025C_1v80 | GATE | min_pulse_width | GATE | 207.0 | - |
| tt_025C_1v80 | RESET_B | recovery_falling | GATE | 106.6 | - |
| tt_025C_1v80 | RESET_B | removal_falling | GATE | -38.5 | - |
| tt_025C_1v80 | RESET_B | min_pulse_width | RESET_B | - | 172.5 |
| ss_100C_1v60 | D | setup_falling | GATE | 229.9 | 228.7 |
| ss_100C_1v60 | D | hold_falling | GATE | -147.0 | -172.7 |
| ss_100C_1v60 | GATE | min_pulse_width | GATE | 290.7 | - |
| ss_100C_1v60 | RESET_B | recovery_falling | GATE | 160.5 | - |
| ss_100C_1v60 | RESET_B | removal_falling | GATE | -57.1 | - |
| ss_100C_1v60 | RESET_B | min_pulse_width | RESET_B | - | 238.8 |
| ff_n40C_1v95 | D | setup_falling | GATE | 101.4 | 117.7 |
| ff_n40C_1v95 | D | hold_falling | GATE | -55.4 | -83.4 |
| ff_n40C_1v95 | GATE | min_pulse_width | GATE | 163.5 | - |
| ff_n40C_1v95 | RESET_B | recovery_falling | GATE | 73.9 | - |
| ff_n40C_1v95 | RESET_B | removal_falling | GATE | -23.9 | - |
| ff_n40C_1v95 | RESET_B | min_pulse_width | RESET_B | - | 138.6 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.9508 |
| ss_100C_1v60 | 5.5082 |
| ff_n40C_1v95 | 0.3666 |

## Devices (schematic netlist)

```
.subckt urow272__dlrtp_1 D GATE RESET_B VGND VNB VPB VPWR Q
XMP1a p1 D VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN1a n1 D VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP1b X GB p1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN1b X GATE n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP0 GB GATE VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN0 GB GATE VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP2a X GATE p2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN2a X GB n2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP2b p2 Q VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN2b n2 Q VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMN3a Q X VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.9 nf=1 m=1
XMN3b Q RST VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.9 nf=1 m=1
XMP3a p3 X Q VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.44 nf=1 m=1
XMP3b VPWR RST p3 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.44 nf=1 m=1
XMP7 VPWR RESET_B RST VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN7 RST RESET_B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
