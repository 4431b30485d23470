# urow272__dlxtp_1

![layout](img/dlxtp_1.svg) ![symbol](img/dlxtp_1.sym.svg)

Size 5.98 x 2.72 um (13 sites of urow272_site), area 16.2656 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| D | input | signal | 1.81 |
| GATE | input | clock | 3.80 |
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
| tt_025C_1v80 | Q | D (combinational) | 2 | 114.0 | 176.6 | 15.21 | 23.72 |
| tt_025C_1v80 | Q | D (combinational) | 10 | 150.5 | 207.2 | 14.71 | 23.88 |
| tt_025C_1v80 | Q | D (combinational) | 40 | 263.2 | 288.5 | 15.80 | 23.79 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 2 | 102.3 | 186.8 | 15.84 | 20.25 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 10 | 140.1 | 219.8 | 15.54 | 20.24 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 40 | 252.7 | 299.7 | 16.60 | 20.33 |
| ss_100C_1v60 | Q | D (combinational) | 2 | 182.6 | 260.9 | 12.71 | 18.36 |
| ss_100C_1v60 | Q | D (combinational) | 10 | 234.0 | 307.4 | 13.01 | 18.81 |
| ss_100C_1v60 | Q | D (combinational) | 40 | 386.7 | 429.2 | 13.43 | 18.99 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 2 | 162.2 | 284.0 | 13.30 | 15.89 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 10 | 213.1 | 332.1 | 13.78 | 16.15 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 40 | 366.9 | 452.9 | 14.17 | 16.36 |
| ff_n40C_1v95 | Q | D (combinational) | 2 | 78.8 | 129.5 | 17.33 | 27.65 |
| ff_n40C_1v95 | Q | D (combinational) | 10 | 107.2 | 154.2 | 16.81 | 27.70 |
| ff_n40C_1v95 | Q | D (combinational) | 40 | 198.2 | 213.5 | 17.49 | 27.67 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 2 | 72.8 | 133.4 | 18.09 | 23.30 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 10 | 100.2 | 156.6 | 17.89 | 23.28 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 40 | 191.5 | 215.9 | 18.39 | 23.18 |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | D | setup_falling | GATE | 118.1 | 152.6 |
| tt_025C_1v80 | D | hold_falling | GATE | -79.5 | -111.4 |
| tt_025C_1v80 | GATE | min_pulse_width | GATE | 202.2 | - |
| ss_100C_1v60 | D | setup_falling | GATE | 189.3 | 223.8 |
| ss_100C_1v60 | D | hold_falling | GATE | -134.8 | -167.9 |
| ss_100C_1v60 | GATE | min_pulse_width | GATE | 284.5 | - |
| ff_n40C_1v95 | D | setup_falling | GATE | 81.4 | 115.4 |
| ff_n40C_1v95 | D | hold_falling | GATE | -50.3 | -81.4 |
| ff_n40C_1v95 | GATE | min_pulse_width | GATE | 160.7 | - |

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
