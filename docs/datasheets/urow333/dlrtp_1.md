# urow333__dlrtp_1

![layout](img/dlrtp_1.svg) ![symbol](img/dlrtp_1.sym.svg)

Size 8.64 x 3.33 um (18 sites of urow333_site), area 28.7712 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| D | input | signal | 3.00 |
| GATE | input | clock | 5.62 |
| RESET_B | input | signal | 3.22 |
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
| tt_025C_1v80 | Q | D (combinational) | 2 | 127.4 | 182.8 | 20.94 | 33.23 |
| tt_025C_1v80 | Q | D (combinational) | 10 | 180.6 | 207.1 | 21.48 | 33.48 |
| tt_025C_1v80 | Q | D (combinational) | 40 | 374.0 | 266.2 | 22.27 | 34.30 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 2 | 118.8 | 188.1 | 23.39 | 27.76 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 10 | 172.5 | 212.3 | 23.38 | 27.70 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 40 | 366.7 | 271.3 | 24.53 | 28.45 |
| tt_025C_1v80 | Q | RESET_B (clear) | 2 | 111.3 | 88.0 | 21.10 | 29.14 |
| tt_025C_1v80 | Q | RESET_B (clear) | 10 | 164.3 | 102.7 | 21.61 | 28.96 |
| tt_025C_1v80 | Q | RESET_B (clear) | 40 | 356.7 | 146.3 | 22.20 | 29.60 |
| ss_100C_1v60 | Q | D (combinational) | 2 | 192.6 | 265.0 | 17.49 | 26.43 |
| ss_100C_1v60 | Q | D (combinational) | 10 | 263.7 | 299.0 | 17.96 | 26.69 |
| ss_100C_1v60 | Q | D (combinational) | 40 | 519.4 | 383.6 | 18.33 | 27.19 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 2 | 176.8 | 278.8 | 19.17 | 22.09 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 10 | 248.4 | 312.7 | 19.47 | 22.15 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 40 | 504.9 | 397.2 | 20.20 | 22.86 |
| ss_100C_1v60 | Q | RESET_B (clear) | 2 | 155.7 | 121.9 | 17.54 | 24.06 |
| ss_100C_1v60 | Q | RESET_B (clear) | 10 | 225.7 | 142.9 | 17.88 | 24.08 |
| ss_100C_1v60 | Q | RESET_B (clear) | 40 | 479.7 | 207.4 | 17.87 | 23.99 |
| ff_n40C_1v95 | Q | D (combinational) | 2 | 94.4 | 140.8 | 23.57 | 39.86 |
| ff_n40C_1v95 | Q | D (combinational) | 10 | 138.7 | 159.9 | 23.63 | 39.34 |
| ff_n40C_1v95 | Q | D (combinational) | 40 | 301.7 | 205.6 | 24.75 | 39.57 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 2 | 89.6 | 140.0 | 26.21 | 33.00 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 10 | 134.3 | 159.0 | 26.61 | 31.99 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 40 | 297.6 | 204.6 | 27.55 | 32.42 |
| ff_n40C_1v95 | Q | RESET_B (clear) | 2 | 87.6 | 71.4 | 23.97 | 33.66 |
| ff_n40C_1v95 | Q | RESET_B (clear) | 10 | 132.0 | 82.9 | 24.21 | 34.01 |
| ff_n40C_1v95 | Q | RESET_B (clear) | 40 | 294.4 | 115.7 | 25.05 | 34.11 |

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

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.3601 |
| ss_100C_1v60 | 7.3230 |
| ff_n40C_1v95 | 0.4698 |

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
