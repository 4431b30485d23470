# urow272__dlxtp_1

![layout](img/dlxtp_1.svg) ![symbol](img/dlxtp_1.sym.svg)

Size 5.98 x 2.72 um (13 sites of urow272_site), area 16.2656 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| D | input | signal | 2.37 |
| GATE | input | clock | 4.41 |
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
| tt_025C_1v80 | Q | D (combinational) | 2 | 112.1 | 176.7 | 14.11 | 24.27 |
| tt_025C_1v80 | Q | D (combinational) | 10 | 147.2 | 209.6 | 13.84 | 24.05 |
| tt_025C_1v80 | Q | D (combinational) | 40 | 261.6 | 289.4 | 14.88 | 24.47 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 2 | 101.8 | 188.1 | 16.12 | 19.92 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 10 | 137.1 | 220.9 | 16.16 | 19.76 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 40 | 251.8 | 300.6 | 16.55 | 20.15 |
| ss_100C_1v60 | Q | D (combinational) | 2 | 182.3 | 261.1 | 11.55 | 19.08 |
| ss_100C_1v60 | Q | D (combinational) | 10 | 232.7 | 309.4 | 12.05 | 19.61 |
| ss_100C_1v60 | Q | D (combinational) | 40 | 387.0 | 430.5 | 12.28 | 19.59 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 2 | 162.3 | 285.0 | 13.20 | 15.83 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 10 | 213.0 | 333.3 | 13.50 | 16.08 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 40 | 367.4 | 454.3 | 13.45 | 16.22 |
| ff_n40C_1v95 | Q | D (combinational) | 2 | 77.8 | 130.1 | 16.08 | 28.72 |
| ff_n40C_1v95 | Q | D (combinational) | 10 | 104.8 | 154.7 | 15.78 | 28.33 |
| ff_n40C_1v95 | Q | D (combinational) | 40 | 196.4 | 213.5 | 16.14 | 28.59 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 2 | 72.2 | 134.8 | 18.10 | 23.40 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 10 | 99.3 | 159.3 | 18.49 | 22.85 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 40 | 191.2 | 218.1 | 18.84 | 23.22 |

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

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.7595 |
| ss_100C_1v60 | 4.3745 |
| ff_n40C_1v95 | 0.2814 |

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
