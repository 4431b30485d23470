# urow333__dlxbp_1

![layout](img/dlxbp_1.svg) ![symbol](img/dlxbp_1.sym.svg)

Size 8.64 x 3.33 um (18 sites of urow333_site), area 28.7712 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| D | input | signal | 3.17 |
| GATE | input | clock | 5.66 |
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
| tt_025C_1v80 | Q | D (combinational) | 2 | 107.5 | 184.2 | 26.07 | 39.93 |
| tt_025C_1v80 | Q | D (combinational) | 10 | 134.3 | 206.9 | 26.55 | 40.04 |
| tt_025C_1v80 | Q | D (combinational) | 40 | 227.0 | 264.5 | 27.50 | 40.73 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 2 | 98.7 | 189.6 | 28.36 | 34.24 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 10 | 125.7 | 212.3 | 29.26 | 34.46 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 40 | 218.7 | 269.8 | 29.98 | 35.06 |
| tt_025C_1v80 | Q_N | D (combinational) | 2 | 229.7 | 134.2 | - | - |
| tt_025C_1v80 | Q_N | D (combinational) | 10 | 308.8 | 197.6 | - | - |
| tt_025C_1v80 | Q_N | D (combinational) | 40 | 572.4 | 424.1 | - | - |
| tt_025C_1v80 | Q_N | GATE (rising_edge) | 2 | 235.1 | 125.6 | - | - |
| tt_025C_1v80 | Q_N | GATE (rising_edge) | 10 | 314.2 | 189.1 | - | - |
| tt_025C_1v80 | Q_N | GATE (rising_edge) | 40 | 577.7 | 415.8 | - | - |
| ss_100C_1v60 | Q | D (combinational) | 2 | 164.6 | 265.8 | 21.33 | 31.98 |
| ss_100C_1v60 | Q | D (combinational) | 10 | 201.2 | 297.8 | 21.49 | 32.42 |
| ss_100C_1v60 | Q | D (combinational) | 40 | 322.4 | 380.5 | 22.13 | 32.75 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 2 | 148.6 | 279.9 | 23.42 | 27.63 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 10 | 185.4 | 311.8 | 24.22 | 28.22 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 40 | 306.8 | 394.4 | 24.44 | 28.41 |
| ss_100C_1v60 | Q_N | D (combinational) | 2 | 330.1 | 209.8 | - | - |
| ss_100C_1v60 | Q_N | D (combinational) | 10 | 437.8 | 302.1 | - | - |
| ss_100C_1v60 | Q_N | D (combinational) | 40 | 796.2 | 628.7 | - | - |
| ss_100C_1v60 | Q_N | GATE (rising_edge) | 2 | 344.1 | 194.1 | - | - |
| ss_100C_1v60 | Q_N | GATE (rising_edge) | 10 | 451.8 | 286.6 | - | - |
| ss_100C_1v60 | Q_N | GATE (rising_edge) | 40 | 810.1 | 613.2 | - | - |
| ff_n40C_1v95 | Q | D (combinational) | 2 | 79.4 | 142.5 | 29.89 | 47.16 |
| ff_n40C_1v95 | Q | D (combinational) | 10 | 102.2 | 160.2 | 30.00 | 47.07 |
| ff_n40C_1v95 | Q | D (combinational) | 40 | 184.0 | 204.6 | 31.13 | 46.98 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 2 | 74.3 | 141.8 | 32.60 | 40.23 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 10 | 97.3 | 159.4 | 32.79 | 39.65 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 40 | 179.3 | 203.8 | 34.00 | 39.83 |
| ff_n40C_1v95 | Q_N | D (combinational) | 2 | 178.8 | 96.8 | - | - |
| ff_n40C_1v95 | Q_N | D (combinational) | 10 | 244.6 | 146.3 | - | - |
| ff_n40C_1v95 | Q_N | D (combinational) | 40 | 466.0 | 325.1 | - | - |
| ff_n40C_1v95 | Q_N | GATE (rising_edge) | 2 | 178.0 | 91.8 | - | - |
| ff_n40C_1v95 | Q_N | GATE (rising_edge) | 10 | 243.8 | 141.4 | - | - |
| ff_n40C_1v95 | Q_N | GATE (rising_edge) | 40 | 465.1 | 320.3 | - | - |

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

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.3388 |
| ss_100C_1v60 | 7.0904 |
| ff_n40C_1v95 | 0.4415 |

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
