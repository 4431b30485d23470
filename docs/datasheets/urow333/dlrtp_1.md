# urow333__dlrtp_1

![layout](img/dlrtp_1.svg) ![symbol](img/dlrtp_1.sym.svg)

Size 8.16 x 3.33 um (17 sites of urow333_site), area 27.1728 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| D | input | signal | 3.07 |
| GATE | input | clock | 5.74 |
| RESET_B | input | signal | 3.25 |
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
| tt_025C_1v80 | Q | D (combinational) | 2 | 128.3 | 183.6 | 21.40 | 33.66 |
| tt_025C_1v80 | Q | D (combinational) | 10 | 181.5 | 207.9 | 21.65 | 33.94 |
| tt_025C_1v80 | Q | D (combinational) | 40 | 374.9 | 267.1 | 22.52 | 34.33 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 2 | 119.6 | 189.5 | 23.86 | 28.81 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 10 | 173.4 | 213.7 | 23.95 | 28.55 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 40 | 367.5 | 272.8 | 24.40 | 28.66 |
| tt_025C_1v80 | Q | RESET_B (clear) | 2 | 111.2 | 87.7 | 21.71 | 29.79 |
| tt_025C_1v80 | Q | RESET_B (clear) | 10 | 164.1 | 102.4 | 21.82 | 29.42 |
| tt_025C_1v80 | Q | RESET_B (clear) | 40 | 356.6 | 145.9 | 22.42 | 29.43 |
| ss_100C_1v60 | Q | D (combinational) | 2 | 193.9 | 266.3 | 17.58 | 26.71 |
| ss_100C_1v60 | Q | D (combinational) | 10 | 265.0 | 300.3 | 18.85 | 26.92 |
| ss_100C_1v60 | Q | D (combinational) | 40 | 520.8 | 385.0 | 18.28 | 27.09 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 2 | 177.9 | 281.0 | 19.37 | 22.37 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 10 | 249.6 | 314.8 | 19.64 | 22.65 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 40 | 506.2 | 399.5 | 19.78 | 22.64 |
| ss_100C_1v60 | Q | RESET_B (clear) | 2 | 155.4 | 121.4 | 17.58 | 23.86 |
| ss_100C_1v60 | Q | RESET_B (clear) | 10 | 225.4 | 142.3 | 18.34 | 23.78 |
| ss_100C_1v60 | Q | RESET_B (clear) | 40 | 479.5 | 206.7 | 17.91 | 23.44 |
| ff_n40C_1v95 | Q | D (combinational) | 2 | 95.1 | 141.4 | 23.88 | 39.42 |
| ff_n40C_1v95 | Q | D (combinational) | 10 | 139.4 | 160.5 | 23.92 | 39.72 |
| ff_n40C_1v95 | Q | D (combinational) | 40 | 302.4 | 206.2 | 24.98 | 39.95 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 2 | 90.2 | 141.1 | 26.37 | 33.09 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 10 | 134.9 | 160.1 | 27.10 | 33.05 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 40 | 298.2 | 205.7 | 28.09 | 33.43 |
| ff_n40C_1v95 | Q | RESET_B (clear) | 2 | 87.6 | 71.2 | 24.12 | 31.78 |
| ff_n40C_1v95 | Q | RESET_B (clear) | 10 | 132.0 | 82.7 | 24.22 | 33.88 |
| ff_n40C_1v95 | Q | RESET_B (clear) | 40 | 294.4 | 115.4 | 25.10 | 33.98 |
| tt_100C_1v80 | Q | D (combinational) | 2 | 132.4 | 175.2 | 22.41 | 36.80 |
| tt_100C_1v80 | Q | D (combinational) | 10 | 181.5 | 200.0 | 22.57 | 36.01 |
| tt_100C_1v80 | Q | D (combinational) | 40 | 358.0 | 262.8 | 23.17 | 36.38 |
| tt_100C_1v80 | Q | GATE (rising_edge) | 2 | 121.9 | 184.4 | 24.28 | 30.66 |
| tt_100C_1v80 | Q | GATE (rising_edge) | 10 | 171.5 | 209.1 | 24.47 | 30.47 |
| tt_100C_1v80 | Q | GATE (rising_edge) | 40 | 348.7 | 271.9 | 25.47 | 30.87 |
| tt_100C_1v80 | Q | RESET_B (clear) | 2 | 108.9 | 86.3 | 22.43 | 31.23 |
| tt_100C_1v80 | Q | RESET_B (clear) | 10 | 157.5 | 102.1 | 22.75 | 30.69 |
| tt_100C_1v80 | Q | RESET_B (clear) | 40 | 333.3 | 149.9 | 23.14 | 31.29 |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | D | setup_falling | GATE | 122.7 | 158.8 |
| tt_025C_1v80 | D | hold_falling | GATE | -74.0 | -116.9 |
| tt_025C_1v80 | GATE | min_pulse_width | GATE | 203.7 | - |
| tt_025C_1v80 | RESET_B | recovery_falling | GATE | 87.8 | - |
| tt_025C_1v80 | RESET_B | removal_falling | GATE | -24.4 | - |
| tt_025C_1v80 | RESET_B | min_pulse_width | RESET_B | - | 172.0 |
| ss_100C_1v60 | D | setup_falling | GATE | 186.9 | 226.7 |
| ss_100C_1v60 | D | hold_falling | GATE | -120.0 | -172.0 |
| ss_100C_1v60 | GATE | min_pulse_width | GATE | 278.0 | - |
| ss_100C_1v60 | RESET_B | recovery_falling | GATE | 130.3 | - |
| ss_100C_1v60 | RESET_B | removal_falling | GATE | -39.7 | - |
| ss_100C_1v60 | RESET_B | min_pulse_width | RESET_B | - | 230.7 |
| ff_n40C_1v95 | D | setup_falling | GATE | 88.2 | 125.0 |
| ff_n40C_1v95 | D | hold_falling | GATE | -49.0 | -89.9 |
| ff_n40C_1v95 | GATE | min_pulse_width | GATE | 167.1 | - |
| ff_n40C_1v95 | RESET_B | recovery_falling | GATE | 63.8 | - |
| ff_n40C_1v95 | RESET_B | removal_falling | GATE | -14.9 | - |
| ff_n40C_1v95 | RESET_B | min_pulse_width | RESET_B | - | 144.6 |
| tt_100C_1v80 | D | setup_falling | GATE | 129.3 | 150.3 |
| tt_100C_1v80 | D | hold_falling | GATE | -81.3 | -106.5 |
| tt_100C_1v80 | GATE | min_pulse_width | GATE | 199.6 | - |
| tt_100C_1v80 | RESET_B | recovery_falling | GATE | 86.5 | - |
| tt_100C_1v80 | RESET_B | removal_falling | GATE | -25.6 | - |
| tt_100C_1v80 | RESET_B | min_pulse_width | RESET_B | - | 172.1 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.3601 |
| ss_100C_1v60 | 7.3228 |
| ff_n40C_1v95 | 0.4698 |
| tt_100C_1v80 | 51.3806 |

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
