# urow333__dlxbp_1

![layout](img/dlxbp_1.svg) ![symbol](img/dlxbp_1.sym.svg)

Size 8.64 x 3.33 um (18 sites of urow333_site), area 28.7712 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| D | input | signal | 3.04 |
| GATE | input | clock | 5.67 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Q | output | signal |  |
| Q_N | output | signal |  |

## Function

A D latch: Q follows D while the latch is open (GATE high) and holds while it is closed.

- Liberty: `latch (IQ, IQ_N)`, enable `GATE`, data_in `D`
- Q = IQ
- Q_N = IQ_N

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded); `-` where the arc has no such edge.

| corner | output | arc | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | Q | D (combinational) | 2 | 107.5 | 184.2 | 26.12 | 39.23 |
| tt_025C_1v80 | Q | D (combinational) | 10 | 134.3 | 206.9 | 26.73 | 39.82 |
| tt_025C_1v80 | Q | D (combinational) | 40 | 227.0 | 264.5 | 27.04 | 40.43 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 2 | 98.7 | 189.6 | 28.60 | 34.44 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 10 | 125.7 | 212.3 | 29.02 | 34.39 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 40 | 218.7 | 269.8 | 29.70 | 34.76 |
| tt_025C_1v80 | Q_N | D (combinational) | 2 | 229.7 | 134.2 | - | - |
| tt_025C_1v80 | Q_N | D (combinational) | 10 | 308.8 | 197.5 | - | - |
| tt_025C_1v80 | Q_N | D (combinational) | 40 | 572.4 | 424.1 | - | - |
| tt_025C_1v80 | Q_N | GATE (rising_edge) | 2 | 235.0 | 125.6 | - | - |
| tt_025C_1v80 | Q_N | GATE (rising_edge) | 10 | 314.1 | 189.1 | - | - |
| tt_025C_1v80 | Q_N | GATE (rising_edge) | 40 | 577.7 | 415.8 | - | - |
| ss_100C_1v60 | Q | D (combinational) | 2 | 164.6 | 265.9 | 21.34 | 31.50 |
| ss_100C_1v60 | Q | D (combinational) | 10 | 201.2 | 297.8 | 21.77 | 31.46 |
| ss_100C_1v60 | Q | D (combinational) | 40 | 322.4 | 380.5 | 22.35 | 32.44 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 2 | 148.5 | 279.9 | 23.08 | 27.49 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 10 | 185.4 | 311.8 | 24.31 | 28.12 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 40 | 306.8 | 394.4 | 24.97 | 28.80 |
| ss_100C_1v60 | Q_N | D (combinational) | 2 | 330.1 | 209.9 | - | - |
| ss_100C_1v60 | Q_N | D (combinational) | 10 | 437.8 | 302.1 | - | - |
| ss_100C_1v60 | Q_N | D (combinational) | 40 | 796.2 | 628.8 | - | - |
| ss_100C_1v60 | Q_N | GATE (rising_edge) | 2 | 344.1 | 194.1 | - | - |
| ss_100C_1v60 | Q_N | GATE (rising_edge) | 10 | 451.8 | 286.5 | - | - |
| ss_100C_1v60 | Q_N | GATE (rising_edge) | 40 | 810.1 | 613.2 | - | - |
| ff_n40C_1v95 | Q | D (combinational) | 2 | 79.4 | 142.5 | 29.71 | 46.99 |
| ff_n40C_1v95 | Q | D (combinational) | 10 | 102.2 | 160.2 | 30.24 | 45.94 |
| ff_n40C_1v95 | Q | D (combinational) | 40 | 184.0 | 204.6 | 31.79 | 47.75 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 2 | 74.3 | 141.8 | 32.50 | 40.18 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 10 | 97.3 | 159.4 | 32.93 | 39.46 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 40 | 179.3 | 203.8 | 33.62 | 39.45 |
| ff_n40C_1v95 | Q_N | D (combinational) | 2 | 178.8 | 96.8 | - | - |
| ff_n40C_1v95 | Q_N | D (combinational) | 10 | 244.6 | 146.3 | - | - |
| ff_n40C_1v95 | Q_N | D (combinational) | 40 | 466.0 | 325.0 | - | - |
| ff_n40C_1v95 | Q_N | GATE (rising_edge) | 2 | 178.0 | 91.8 | - | - |
| ff_n40C_1v95 | Q_N | GATE (rising_edge) | 10 | 243.8 | 141.4 | - | - |
| ff_n40C_1v95 | Q_N | GATE (rising_edge) | 40 | 465.1 | 320.3 | - | - |
| tt_100C_1v80 | Q | D (combinational) | 2 | 113.5 | 176.4 | 27.61 | 43.75 |
| tt_100C_1v80 | Q | D (combinational) | 10 | 139.5 | 199.5 | 27.89 | 43.39 |
| tt_100C_1v80 | Q | D (combinational) | 40 | 226.4 | 260.7 | 28.70 | 42.80 |
| tt_100C_1v80 | Q | GATE (rising_edge) | 2 | 102.8 | 185.1 | 30.03 | 37.43 |
| tt_100C_1v80 | Q | GATE (rising_edge) | 10 | 129.0 | 208.2 | 29.90 | 36.86 |
| tt_100C_1v80 | Q | GATE (rising_edge) | 40 | 216.2 | 269.3 | 30.88 | 36.61 |
| tt_100C_1v80 | Q_N | D (combinational) | 2 | 219.3 | 142.1 | - | - |
| tt_100C_1v80 | Q_N | D (combinational) | 10 | 295.6 | 206.4 | - | - |
| tt_100C_1v80 | Q_N | D (combinational) | 40 | 550.6 | 433.1 | - | - |
| tt_100C_1v80 | Q_N | GATE (rising_edge) | 2 | 228.0 | 131.6 | - | - |
| tt_100C_1v80 | Q_N | GATE (rising_edge) | 10 | 304.3 | 196.0 | - | - |
| tt_100C_1v80 | Q_N | GATE (rising_edge) | 40 | 559.3 | 422.9 | - | - |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | D | setup_falling | GATE | 103.0 | 158.5 |
| tt_025C_1v80 | D | hold_falling | GATE | -68.2 | -115.6 |
| tt_025C_1v80 | GATE | min_pulse_width | GATE | 203.4 | - |
| ss_100C_1v60 | D | setup_falling | GATE | 157.9 | 225.1 |
| ss_100C_1v60 | D | hold_falling | GATE | -111.0 | -169.0 |
| ss_100C_1v60 | GATE | min_pulse_width | GATE | 275.8 | - |
| ff_n40C_1v95 | D | setup_falling | GATE | 74.0 | 125.4 |
| ff_n40C_1v95 | D | hold_falling | GATE | -45.0 | -89.3 |
| ff_n40C_1v95 | GATE | min_pulse_width | GATE | 166.6 | - |
| tt_100C_1v80 | D | setup_falling | GATE | 111.4 | 149.4 |
| tt_100C_1v80 | D | hold_falling | GATE | -74.7 | -105.6 |
| tt_100C_1v80 | GATE | min_pulse_width | GATE | 199.0 | - |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.3388 |
| ss_100C_1v60 | 7.0904 |
| ff_n40C_1v95 | 0.4415 |
| tt_100C_1v80 | 50.4564 |

## Devices (schematic netlist)

```
.subckt urow333__dlxbp_1 D GATE VGND VNB VPB VPWR Q Q_N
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
XMP3 Q X VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.8 nf=1 m=1
XMN3 Q X VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.35 nf=1 m=1
XMP4 Q_N Q VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN4 Q_N Q VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
