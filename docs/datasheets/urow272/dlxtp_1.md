# urow272__dlxtp_1

![layout](img/dlxtp_1.svg) ![symbol](img/dlxtp_1.sym.svg)

Size 5.98 x 2.72 um (13 sites of urow272_site), area 16.2656 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| D | input | signal | 2.47 |
| GATE | input | clock | 4.46 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Q | output | signal |  |

## Function

A D latch: Q follows D while the latch is open (GATE high) and holds while it is closed.

- Liberty: `latch (IQ, IQ_N)`, enable `GATE`, data_in `D`
- Q = IQ

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded); `-` where the arc has no such edge.

| corner | output | arc | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | Q | D (combinational) | 2 | 112.2 | 176.7 | 14.01 | 24.37 |
| tt_025C_1v80 | Q | D (combinational) | 10 | 147.3 | 209.6 | 14.31 | 24.90 |
| tt_025C_1v80 | Q | D (combinational) | 40 | 261.7 | 289.3 | 14.64 | 23.85 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 2 | 101.8 | 188.1 | 16.17 | 20.19 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 10 | 137.1 | 220.9 | 15.56 | 19.43 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 40 | 251.8 | 300.6 | 16.68 | 20.41 |
| ss_100C_1v60 | Q | D (combinational) | 2 | 182.3 | 261.1 | 11.56 | 18.72 |
| ss_100C_1v60 | Q | D (combinational) | 10 | 232.8 | 309.4 | 11.77 | 18.90 |
| ss_100C_1v60 | Q | D (combinational) | 40 | 387.0 | 430.5 | 11.81 | 19.23 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 2 | 162.3 | 285.0 | 12.91 | 15.71 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 10 | 213.0 | 333.3 | 14.07 | 16.60 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 40 | 367.4 | 454.2 | 14.00 | 16.49 |
| ff_n40C_1v95 | Q | D (combinational) | 2 | 77.9 | 130.1 | 16.01 | 28.62 |
| ff_n40C_1v95 | Q | D (combinational) | 10 | 104.8 | 154.7 | 15.74 | 27.16 |
| ff_n40C_1v95 | Q | D (combinational) | 40 | 196.4 | 213.5 | 16.71 | 29.10 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 2 | 72.2 | 134.8 | 18.06 | 23.42 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 10 | 99.3 | 159.3 | 17.76 | 22.75 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 40 | 191.2 | 218.1 | 19.74 | 24.23 |
| tt_100C_1v80 | Q | D (combinational) | 2 | 118.6 | 169.1 | 15.07 | 26.22 |
| tt_100C_1v80 | Q | D (combinational) | 10 | 153.2 | 202.6 | 15.06 | 25.99 |
| tt_100C_1v80 | Q | D (combinational) | 40 | 260.7 | 288.0 | 15.31 | 26.25 |
| tt_100C_1v80 | Q | GATE (rising_edge) | 2 | 105.9 | 184.0 | 16.90 | 21.97 |
| tt_100C_1v80 | Q | GATE (rising_edge) | 10 | 140.7 | 217.5 | 17.33 | 21.85 |
| tt_100C_1v80 | Q | GATE (rising_edge) | 40 | 248.5 | 302.8 | 17.45 | 21.51 |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | D | setup_falling | GATE | 117.1 | 154.3 |
| tt_025C_1v80 | D | hold_falling | GATE | -80.0 | -112.4 |
| tt_025C_1v80 | GATE | min_pulse_width | GATE | 205.1 | - |
| ss_100C_1v60 | D | setup_falling | GATE | 188.3 | 224.8 |
| ss_100C_1v60 | D | hold_falling | GATE | -136.0 | -168.0 |
| ss_100C_1v60 | GATE | min_pulse_width | GATE | 284.8 | - |
| ff_n40C_1v95 | D | setup_falling | GATE | 81.5 | 117.1 |
| ff_n40C_1v95 | D | hold_falling | GATE | -51.8 | -82.9 |
| ff_n40C_1v95 | GATE | min_pulse_width | GATE | 162.6 | - |
| tt_100C_1v80 | D | setup_falling | GATE | 126.2 | 146.5 |
| tt_100C_1v80 | D | hold_falling | GATE | -86.8 | -103.0 |
| tt_100C_1v80 | GATE | min_pulse_width | GATE | 201.2 | - |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.7595 |
| ss_100C_1v60 | 4.3745 |
| ff_n40C_1v95 | 0.2814 |
| tt_100C_1v80 | 28.0875 |

## Devices (schematic netlist)

```
.subckt urow272__dlxtp_1 D GATE VGND VNB VPB VPWR Q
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
XMP3 Q X VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.44 nf=1 m=1
XMN3 Q X VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.9 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
