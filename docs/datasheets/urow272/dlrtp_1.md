# urow272__dlrtp_1

![layout](img/dlrtp_1.svg) ![symbol](img/dlrtp_1.sym.svg)

Size 8.28 x 2.72 um (18 sites of urow272_site), area 22.5216 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| D | input | signal | 2.32 |
| GATE | input | clock | 4.27 |
| RESET_B | input | signal | 2.47 |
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
| tt_025C_1v80 | Q | D (combinational) | 2 | 141.0 | 182.9 | 16.05 | 24.96 |
| tt_025C_1v80 | Q | D (combinational) | 10 | 207.0 | 215.0 | 16.66 | 25.47 |
| tt_025C_1v80 | Q | D (combinational) | 40 | 446.2 | 294.4 | 16.84 | 25.89 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 2 | 130.9 | 194.2 | 17.70 | 20.66 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 10 | 197.6 | 226.2 | 18.97 | 21.71 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 40 | 437.2 | 305.6 | 18.12 | 20.98 |
| tt_025C_1v80 | Q | RESET_B (clear) | 2 | 117.8 | 91.3 | 16.33 | 22.42 |
| tt_025C_1v80 | Q | RESET_B (clear) | 10 | 183.2 | 111.9 | 17.46 | 22.71 |
| tt_025C_1v80 | Q | RESET_B (clear) | 40 | 421.2 | 176.1 | 16.85 | 22.75 |
| ss_100C_1v60 | Q | D (combinational) | 2 | 223.0 | 270.6 | 13.42 | 19.86 |
| ss_100C_1v60 | Q | D (combinational) | 10 | 313.5 | 317.7 | 13.81 | 19.61 |
| ss_100C_1v60 | Q | D (combinational) | 40 | 635.7 | 438.3 | 14.10 | 20.65 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 2 | 203.3 | 294.5 | 15.39 | 17.08 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 10 | 294.3 | 341.4 | 14.23 | 16.19 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 40 | 617.1 | 462.0 | 15.63 | 17.25 |
| ss_100C_1v60 | Q | RESET_B (clear) | 2 | 169.4 | 130.4 | 13.47 | 18.45 |
| ss_100C_1v60 | Q | RESET_B (clear) | 10 | 257.7 | 161.7 | 13.83 | 17.91 |
| ss_100C_1v60 | Q | RESET_B (clear) | 40 | 578.0 | 262.7 | 13.92 | 18.57 |
| ff_n40C_1v95 | Q | D (combinational) | 2 | 99.6 | 134.5 | 18.39 | 29.73 |
| ff_n40C_1v95 | Q | D (combinational) | 10 | 151.2 | 158.6 | 18.35 | 29.80 |
| ff_n40C_1v95 | Q | D (combinational) | 40 | 340.1 | 217.1 | 18.75 | 30.08 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 2 | 94.4 | 139.2 | 20.20 | 24.29 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 10 | 146.3 | 163.2 | 21.36 | 25.29 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 40 | 335.4 | 221.7 | 21.22 | 24.78 |
| ff_n40C_1v95 | Q | RESET_B (clear) | 2 | 88.4 | 70.3 | 18.84 | 26.06 |
| ff_n40C_1v95 | Q | RESET_B (clear) | 10 | 139.8 | 85.6 | 18.71 | 26.18 |
| ff_n40C_1v95 | Q | RESET_B (clear) | 40 | 328.0 | 131.7 | 18.85 | 26.20 |
| tt_100C_1v80 | Q | D (combinational) | 2 | 145.6 | 175.0 | 16.99 | 27.15 |
| tt_100C_1v80 | Q | D (combinational) | 10 | 206.8 | 208.1 | 17.16 | 27.06 |
| tt_100C_1v80 | Q | D (combinational) | 40 | 424.5 | 293.2 | 17.49 | 27.24 |
| tt_100C_1v80 | Q | GATE (rising_edge) | 2 | 133.3 | 190.0 | 18.80 | 22.51 |
| tt_100C_1v80 | Q | GATE (rising_edge) | 10 | 195.0 | 222.9 | 19.43 | 23.01 |
| tt_100C_1v80 | Q | GATE (rising_edge) | 40 | 413.2 | 307.9 | 19.89 | 23.25 |
| tt_100C_1v80 | Q | RESET_B (clear) | 2 | 115.2 | 90.4 | 17.11 | 24.00 |
| tt_100C_1v80 | Q | RESET_B (clear) | 10 | 175.2 | 112.6 | 17.41 | 24.05 |
| tt_100C_1v80 | Q | RESET_B (clear) | 40 | 391.9 | 183.1 | 17.55 | 24.12 |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | D | setup_falling | GATE | 145.0 | 158.6 |
| tt_025C_1v80 | D | hold_falling | GATE | -87.7 | -115.2 |
| tt_025C_1v80 | GATE | min_pulse_width | GATE | 209.2 | - |
| tt_025C_1v80 | RESET_B | recovery_falling | GATE | 104.7 | - |
| tt_025C_1v80 | RESET_B | removal_falling | GATE | -35.3 | - |
| tt_025C_1v80 | RESET_B | min_pulse_width | RESET_B | - | 175.7 |
| ss_100C_1v60 | D | setup_falling | GATE | 229.0 | 231.4 |
| ss_100C_1v60 | D | hold_falling | GATE | -148.3 | -172.8 |
| ss_100C_1v60 | GATE | min_pulse_width | GATE | 292.5 | - |
| ss_100C_1v60 | RESET_B | recovery_falling | GATE | 158.6 | - |
| ss_100C_1v60 | RESET_B | removal_falling | GATE | -58.2 | - |
| ss_100C_1v60 | RESET_B | min_pulse_width | RESET_B | - | 243.4 |
| ff_n40C_1v95 | D | setup_falling | GATE | 101.5 | 120.7 |
| ff_n40C_1v95 | D | hold_falling | GATE | -57.2 | -84.7 |
| ff_n40C_1v95 | GATE | min_pulse_width | GATE | 165.9 | - |
| ff_n40C_1v95 | RESET_B | recovery_falling | GATE | 73.5 | - |
| ff_n40C_1v95 | RESET_B | removal_falling | GATE | -22.3 | - |
| ff_n40C_1v95 | RESET_B | min_pulse_width | RESET_B | - | 140.1 |
| tt_100C_1v80 | D | setup_falling | GATE | 151.9 | 150.9 |
| tt_100C_1v80 | D | hold_falling | GATE | -95.7 | -105.4 |
| tt_100C_1v80 | GATE | min_pulse_width | GATE | 204.9 | - |
| tt_100C_1v80 | RESET_B | recovery_falling | GATE | 103.2 | - |
| tt_100C_1v80 | RESET_B | removal_falling | GATE | -36.4 | - |
| tt_100C_1v80 | RESET_B | min_pulse_width | RESET_B | - | 177.9 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.9508 |
| ss_100C_1v60 | 5.5082 |
| ff_n40C_1v95 | 0.3666 |
| tt_100C_1v80 | 35.0233 |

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
