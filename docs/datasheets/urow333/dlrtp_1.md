# urow333__dlrtp_1

![layout](img/dlrtp_1.svg) ![symbol](img/dlrtp_1.sym.svg)

Size 8.64 x 3.33 um (18 sites of urow333_site), area 28.7712 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| D | input | signal | 3.04 |
| GATE | input | clock | 5.81 |
| RESET_B | input | signal | 3.27 |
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
| tt_025C_1v80 | Q | D (combinational) | 2 | 127.4 | 182.8 | 21.32 | 33.38 |
| tt_025C_1v80 | Q | D (combinational) | 10 | 180.6 | 207.1 | 21.67 | 33.39 |
| tt_025C_1v80 | Q | D (combinational) | 40 | 374.0 | 266.1 | 22.13 | 34.24 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 2 | 118.8 | 188.0 | 22.06 | 26.58 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 10 | 172.5 | 212.3 | 23.87 | 28.14 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 40 | 366.7 | 271.3 | 24.46 | 28.43 |
| tt_025C_1v80 | Q | RESET_B (clear) | 2 | 111.4 | 88.0 | 21.51 | 29.33 |
| tt_025C_1v80 | Q | RESET_B (clear) | 10 | 164.3 | 102.7 | 21.72 | 29.80 |
| tt_025C_1v80 | Q | RESET_B (clear) | 40 | 356.7 | 146.3 | 22.12 | 29.32 |
| ss_100C_1v60 | Q | D (combinational) | 2 | 192.6 | 265.0 | 17.53 | 26.17 |
| ss_100C_1v60 | Q | D (combinational) | 10 | 263.7 | 298.9 | 18.06 | 27.22 |
| ss_100C_1v60 | Q | D (combinational) | 40 | 519.4 | 383.6 | 17.68 | 27.27 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 2 | 176.7 | 278.8 | 19.54 | 22.20 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 10 | 248.3 | 312.6 | 19.84 | 22.36 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 40 | 504.9 | 397.2 | 20.25 | 23.00 |
| ss_100C_1v60 | Q | RESET_B (clear) | 2 | 155.7 | 121.8 | 17.56 | 23.63 |
| ss_100C_1v60 | Q | RESET_B (clear) | 10 | 225.7 | 142.9 | 18.37 | 24.74 |
| ss_100C_1v60 | Q | RESET_B (clear) | 40 | 479.7 | 207.3 | 17.70 | 24.19 |
| ff_n40C_1v95 | Q | D (combinational) | 2 | 94.4 | 140.8 | 23.76 | 39.73 |
| ff_n40C_1v95 | Q | D (combinational) | 10 | 138.7 | 159.9 | 23.28 | 38.60 |
| ff_n40C_1v95 | Q | D (combinational) | 40 | 301.8 | 205.6 | 24.58 | 39.55 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 2 | 89.6 | 140.0 | 26.53 | 33.03 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 10 | 134.3 | 159.0 | 25.90 | 31.71 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 40 | 297.6 | 204.6 | 27.07 | 32.09 |
| ff_n40C_1v95 | Q | RESET_B (clear) | 2 | 87.6 | 71.4 | 24.08 | 33.73 |
| ff_n40C_1v95 | Q | RESET_B (clear) | 10 | 132.0 | 82.9 | 23.96 | 32.61 |
| ff_n40C_1v95 | Q | RESET_B (clear) | 40 | 294.5 | 115.7 | 24.93 | 34.12 |
| tt_100C_1v80 | Q | D (combinational) | 2 | 131.6 | 174.4 | 22.29 | 36.48 |
| tt_100C_1v80 | Q | D (combinational) | 10 | 180.7 | 199.2 | 22.40 | 36.73 |
| tt_100C_1v80 | Q | D (combinational) | 40 | 357.1 | 262.0 | 22.99 | 36.09 |
| tt_100C_1v80 | Q | GATE (rising_edge) | 2 | 121.0 | 183.0 | 23.51 | 29.73 |
| tt_100C_1v80 | Q | GATE (rising_edge) | 10 | 170.7 | 207.8 | 24.66 | 29.87 |
| tt_100C_1v80 | Q | GATE (rising_edge) | 40 | 347.9 | 270.4 | 25.65 | 30.38 |
| tt_100C_1v80 | Q | RESET_B (clear) | 2 | 109.0 | 86.6 | 22.40 | 31.37 |
| tt_100C_1v80 | Q | RESET_B (clear) | 10 | 157.7 | 102.4 | 22.74 | 31.76 |
| tt_100C_1v80 | Q | RESET_B (clear) | 40 | 333.4 | 150.3 | 23.08 | 31.41 |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | D | setup_falling | GATE | 122.2 | 158.7 |
| tt_025C_1v80 | D | hold_falling | GATE | -73.7 | -116.9 |
| tt_025C_1v80 | GATE | min_pulse_width | GATE | 203.3 | - |
| tt_025C_1v80 | RESET_B | recovery_falling | GATE | 88.1 | - |
| tt_025C_1v80 | RESET_B | removal_falling | GATE | -25.3 | - |
| tt_025C_1v80 | RESET_B | min_pulse_width | RESET_B | - | 171.7 |
| ss_100C_1v60 | D | setup_falling | GATE | 186.0 | 227.3 |
| ss_100C_1v60 | D | hold_falling | GATE | -119.5 | -171.6 |
| ss_100C_1v60 | GATE | min_pulse_width | GATE | 276.8 | - |
| ss_100C_1v60 | RESET_B | recovery_falling | GATE | 130.9 | - |
| ss_100C_1v60 | RESET_B | removal_falling | GATE | -41.1 | - |
| ss_100C_1v60 | RESET_B | min_pulse_width | RESET_B | - | 229.7 |
| ff_n40C_1v95 | D | setup_falling | GATE | 87.8 | 125.0 |
| ff_n40C_1v95 | D | hold_falling | GATE | -48.8 | -89.9 |
| ff_n40C_1v95 | GATE | min_pulse_width | GATE | 166.4 | - |
| ff_n40C_1v95 | RESET_B | recovery_falling | GATE | 64.1 | - |
| ff_n40C_1v95 | RESET_B | removal_falling | GATE | -15.5 | - |
| ff_n40C_1v95 | RESET_B | min_pulse_width | RESET_B | - | 144.1 |
| tt_100C_1v80 | D | setup_falling | GATE | 128.7 | 149.7 |
| tt_100C_1v80 | D | hold_falling | GATE | -81.0 | -106.3 |
| tt_100C_1v80 | GATE | min_pulse_width | GATE | 199.5 | - |
| tt_100C_1v80 | RESET_B | recovery_falling | GATE | 86.9 | - |
| tt_100C_1v80 | RESET_B | removal_falling | GATE | -26.5 | - |
| tt_100C_1v80 | RESET_B | min_pulse_width | RESET_B | - | 171.6 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.3601 |
| ss_100C_1v60 | 7.3230 |
| ff_n40C_1v95 | 0.4698 |
| tt_100C_1v80 | 51.3809 |

## Devices (schematic netlist)

```
.subckt urow333__dlrtp_1 D GATE RESET_B VGND VNB VPB VPWR Q
XMP1a p1 D VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN1a n1 D VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP1b X GB p1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN1b X GATE n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP0 GB GATE VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN0 GB GATE VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP2a X GATE p2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN2a X GB n2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP2b p2 Q VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN2b n2 Q VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMN3a Q X VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.35 nf=1 m=1
XMN3b Q RST VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.35 nf=1 m=1
XMP3a p3 X Q VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.8 nf=1 m=1
XMP3b VPWR RST p3 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.8 nf=1 m=1
XMP7 VPWR RESET_B RST VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN7 RST RESET_B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
