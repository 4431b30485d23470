# urow333__dlxbp_1

![layout](img/dlxbp_1.svg) ![symbol](img/dlxbp_1.sym.svg)

Size 8.64 x 3.33 um (18 sites of urow333_site), area 28.7712 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| D | input | signal | 2.47 |
| GATE | input | clock | 4.89 |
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
| tt_025C_1v80 | Q | D (combinational) | 2 | 108.5 | 183.1 | 27.54 | 39.10 |
| tt_025C_1v80 | Q | D (combinational) | 10 | 136.6 | 205.1 | 28.16 | 38.55 |
| tt_025C_1v80 | Q | D (combinational) | 40 | 228.1 | 263.2 | 28.40 | 39.50 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 2 | 99.3 | 187.9 | 28.52 | 34.49 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 10 | 127.7 | 209.2 | 29.07 | 33.83 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 40 | 219.4 | 267.1 | 29.53 | 34.81 |
| tt_025C_1v80 | Q_N | D (combinational) | 2 | 230.7 | 135.0 | - | - |
| tt_025C_1v80 | Q_N | D (combinational) | 10 | 312.4 | 199.0 | - | - |
| tt_025C_1v80 | Q_N | D (combinational) | 40 | 573.1 | 424.8 | - | - |
| tt_025C_1v80 | Q_N | GATE (rising_edge) | 2 | 236.2 | 126.4 | - | - |
| tt_025C_1v80 | Q_N | GATE (rising_edge) | 10 | 316.0 | 190.3 | - | - |
| tt_025C_1v80 | Q_N | GATE (rising_edge) | 40 | 577.0 | 416.0 | - | - |
| ss_100C_1v60 | Q | D (combinational) | 2 | 165.4 | 265.5 | 22.54 | 31.29 |
| ss_100C_1v60 | Q | D (combinational) | 10 | 202.8 | 295.5 | 23.10 | 31.88 |
| ss_100C_1v60 | Q | D (combinational) | 40 | 322.6 | 379.0 | 23.67 | 31.91 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 2 | 148.8 | 278.8 | 23.50 | 27.87 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 10 | 187.8 | 308.5 | 24.07 | 28.31 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 40 | 307.3 | 391.9 | 24.71 | 28.36 |
| ss_100C_1v60 | Q_N | D (combinational) | 2 | 331.1 | 211.8 | - | - |
| ss_100C_1v60 | Q_N | D (combinational) | 10 | 439.3 | 302.3 | - | - |
| ss_100C_1v60 | Q_N | D (combinational) | 40 | 795.7 | 628.2 | - | - |
| ss_100C_1v60 | Q_N | GATE (rising_edge) | 2 | 344.0 | 194.4 | - | - |
| ss_100C_1v60 | Q_N | GATE (rising_edge) | 10 | 453.9 | 288.7 | - | - |
| ss_100C_1v60 | Q_N | GATE (rising_edge) | 40 | 808.9 | 613.2 | - | - |
| ff_n40C_1v95 | Q | D (combinational) | 2 | 80.4 | 142.0 | 31.37 | 46.38 |
| ff_n40C_1v95 | Q | D (combinational) | 10 | 104.1 | 159.2 | 32.17 | 44.86 |
| ff_n40C_1v95 | Q | D (combinational) | 40 | 185.3 | 204.1 | 32.62 | 45.24 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 2 | 74.8 | 140.7 | 32.62 | 40.53 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 10 | 98.0 | 155.7 | 33.37 | 38.57 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 40 | 179.4 | 201.2 | 34.07 | 39.47 |
| ff_n40C_1v95 | Q_N | D (combinational) | 2 | 180.8 | 98.0 | - | - |
| ff_n40C_1v95 | Q_N | D (combinational) | 10 | 247.6 | 147.3 | - | - |
| ff_n40C_1v95 | Q_N | D (combinational) | 40 | 467.9 | 326.4 | - | - |
| ff_n40C_1v95 | Q_N | GATE (rising_edge) | 2 | 179.3 | 92.3 | - | - |
| ff_n40C_1v95 | Q_N | GATE (rising_edge) | 10 | 243.2 | 141.6 | - | - |
| ff_n40C_1v95 | Q_N | GATE (rising_edge) | 40 | 465.1 | 320.6 | - | - |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | D | setup_falling | GATE | 102.9 | 154.8 |
| tt_025C_1v80 | D | hold_falling | GATE | -66.2 | -115.7 |
| tt_025C_1v80 | GATE | min_pulse_width | GATE | 200.1 | - |
| ss_100C_1v60 | D | setup_falling | GATE | 157.6 | 221.2 |
| ss_100C_1v60 | D | hold_falling | GATE | -109.1 | -167.7 |
| ss_100C_1v60 | GATE | min_pulse_width | GATE | 272.0 | - |
| ff_n40C_1v95 | D | setup_falling | GATE | 74.4 | 124.5 |
| ff_n40C_1v95 | D | hold_falling | GATE | -44.1 | -88.4 |
| ff_n40C_1v95 | GATE | min_pulse_width | GATE | 164.2 | - |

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
