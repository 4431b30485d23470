# urow333__dlrtp_1

![layout](img/dlrtp_1.svg) ![symbol](img/dlrtp_1.sym.svg)

Size 8.64 x 3.33 um (18 sites of urow333_site), area 28.7712 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| D | input | signal | 2.38 |
| GATE | input | clock | 4.90 |
| RESET_B | input | signal | 2.58 |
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
| tt_025C_1v80 | Q | D (combinational) | 2 | 128.2 | 181.8 | 22.36 | 32.22 |
| tt_025C_1v80 | Q | D (combinational) | 10 | 181.8 | 205.2 | 22.69 | 32.64 |
| tt_025C_1v80 | Q | D (combinational) | 40 | 374.5 | 264.6 | 23.40 | 33.16 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 2 | 119.4 | 186.6 | 23.23 | 27.71 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 10 | 173.4 | 209.1 | 23.61 | 27.96 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 40 | 366.6 | 268.3 | 24.44 | 28.51 |
| tt_025C_1v80 | Q | RESET_B (clear) | 2 | 112.1 | 87.8 | 22.74 | 28.09 |
| tt_025C_1v80 | Q | RESET_B (clear) | 10 | 165.5 | 101.9 | 22.75 | 28.17 |
| tt_025C_1v80 | Q | RESET_B (clear) | 40 | 357.1 | 146.8 | 23.48 | 28.15 |
| ss_100C_1v60 | Q | D (combinational) | 2 | 192.8 | 264.7 | 18.55 | 25.48 |
| ss_100C_1v60 | Q | D (combinational) | 10 | 263.9 | 296.6 | 18.75 | 26.23 |
| ss_100C_1v60 | Q | D (combinational) | 40 | 519.0 | 381.9 | 19.26 | 26.46 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 2 | 177.2 | 277.8 | 19.40 | 22.18 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 10 | 249.3 | 310.8 | 19.73 | 22.84 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 40 | 504.6 | 394.7 | 20.28 | 23.03 |
| ss_100C_1v60 | Q | RESET_B (clear) | 2 | 155.9 | 122.8 | 18.72 | 22.56 |
| ss_100C_1v60 | Q | RESET_B (clear) | 10 | 227.2 | 143.5 | 18.92 | 22.94 |
| ss_100C_1v60 | Q | RESET_B (clear) | 40 | 480.7 | 207.8 | 19.12 | 22.91 |
| ff_n40C_1v95 | Q | D (combinational) | 2 | 95.3 | 140.1 | 25.32 | 38.39 |
| ff_n40C_1v95 | Q | D (combinational) | 10 | 140.2 | 158.6 | 25.33 | 38.16 |
| ff_n40C_1v95 | Q | D (combinational) | 40 | 302.8 | 204.7 | 26.33 | 38.35 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 2 | 89.8 | 138.4 | 26.30 | 32.78 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 10 | 134.7 | 155.3 | 26.49 | 32.32 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 40 | 297.9 | 201.6 | 27.58 | 32.42 |
| ff_n40C_1v95 | Q | RESET_B (clear) | 2 | 87.7 | 71.2 | 25.92 | 32.22 |
| ff_n40C_1v95 | Q | RESET_B (clear) | 10 | 132.0 | 81.9 | 26.21 | 32.23 |
| ff_n40C_1v95 | Q | RESET_B (clear) | 40 | 294.1 | 115.6 | 27.00 | 32.44 |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | D | setup_falling | GATE | 121.9 | 154.8 |
| tt_025C_1v80 | D | hold_falling | GATE | -73.5 | -115.7 |
| tt_025C_1v80 | GATE | min_pulse_width | GATE | 200.1 | - |
| tt_025C_1v80 | RESET_B | recovery_falling | GATE | 88.8 | - |
| tt_025C_1v80 | RESET_B | removal_falling | GATE | -30.1 | - |
| tt_025C_1v80 | RESET_B | min_pulse_width | RESET_B | - | 167.6 |
| ss_100C_1v60 | D | setup_falling | GATE | 186.4 | 223.7 |
| ss_100C_1v60 | D | hold_falling | GATE | -118.6 | -170.1 |
| ss_100C_1v60 | GATE | min_pulse_width | GATE | 273.4 | - |
| ss_100C_1v60 | RESET_B | recovery_falling | GATE | 132.7 | - |
| ss_100C_1v60 | RESET_B | removal_falling | GATE | -41.2 | - |
| ss_100C_1v60 | RESET_B | min_pulse_width | RESET_B | - | 228.5 |
| ff_n40C_1v95 | D | setup_falling | GATE | 88.5 | 122.3 |
| ff_n40C_1v95 | D | hold_falling | GATE | -46.9 | -88.3 |
| ff_n40C_1v95 | GATE | min_pulse_width | GATE | 163.5 | - |
| ff_n40C_1v95 | RESET_B | recovery_falling | GATE | 63.2 | - |
| ff_n40C_1v95 | RESET_B | removal_falling | GATE | -17.7 | - |
| ff_n40C_1v95 | RESET_B | min_pulse_width | RESET_B | - | 142.7 |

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
