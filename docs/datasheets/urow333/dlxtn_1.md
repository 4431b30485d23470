# urow333__dlxtn_1

![layout](img/dlxtn_1.svg) ![symbol](img/dlxtn_1.sym.svg)

Size 5.76 x 3.33 um (12 sites of urow333_site), area 19.1808 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| D | input | signal | 3.17 |
| GATE_N | input | clock | 4.96 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Q | output | signal |  |

## Function

A D latch: Q follows D while the latch is open (low GATE_N) and holds while it is closed.

- Liberty: `latch (IQ, IQ_N)`, enable `!GATE_N`, data_in `D`
- Q = IQ

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded); `-` where the arc has no such edge.

| corner | output | arc | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | Q | D (combinational) | 2 | 108.2 | 184.7 | 24.63 | 31.37 |
| tt_025C_1v80 | Q | D (combinational) | 10 | 135.6 | 208.8 | 24.91 | 31.25 |
| tt_025C_1v80 | Q | D (combinational) | 40 | 228.6 | 267.9 | 25.48 | 31.58 |
| tt_025C_1v80 | Q | GATE_N (falling_edge) | 2 | 151.0 | 151.5 | 42.84 | 37.37 |
| tt_025C_1v80 | Q | GATE_N (falling_edge) | 10 | 178.4 | 175.6 | 42.88 | 37.22 |
| tt_025C_1v80 | Q | GATE_N (falling_edge) | 40 | 271.5 | 234.6 | 43.19 | 37.60 |
| ss_100C_1v60 | Q | D (combinational) | 2 | 167.5 | 267.7 | 20.06 | 24.96 |
| ss_100C_1v60 | Q | D (combinational) | 10 | 205.2 | 301.3 | 20.22 | 25.03 |
| ss_100C_1v60 | Q | D (combinational) | 40 | 327.1 | 386.0 | 20.76 | 25.38 |
| ss_100C_1v60 | Q | GATE_N (falling_edge) | 2 | 221.7 | 225.1 | 34.03 | 29.44 |
| ss_100C_1v60 | Q | GATE_N (falling_edge) | 10 | 259.4 | 258.9 | 34.50 | 30.06 |
| ss_100C_1v60 | Q | GATE_N (falling_edge) | 40 | 381.2 | 343.5 | 34.99 | 30.61 |
| ff_n40C_1v95 | Q | D (combinational) | 2 | 78.8 | 142.5 | 28.14 | 37.20 |
| ff_n40C_1v95 | Q | D (combinational) | 10 | 102.0 | 161.2 | 28.37 | 35.98 |
| ff_n40C_1v95 | Q | D (combinational) | 40 | 183.9 | 206.9 | 29.03 | 36.01 |
| ff_n40C_1v95 | Q | GATE_N (falling_edge) | 2 | 117.0 | 114.0 | 49.18 | 43.71 |
| ff_n40C_1v95 | Q | GATE_N (falling_edge) | 10 | 140.3 | 132.6 | 49.99 | 43.88 |
| ff_n40C_1v95 | Q | GATE_N (falling_edge) | 40 | 222.1 | 178.2 | 49.96 | 43.35 |
| tt_100C_1v80 | Q | D (combinational) | 2 | 114.3 | 176.3 | 25.97 | 34.34 |
| tt_100C_1v80 | Q | D (combinational) | 10 | 141.1 | 200.7 | 26.02 | 33.78 |
| tt_100C_1v80 | Q | D (combinational) | 40 | 228.5 | 263.3 | 25.62 | 33.53 |
| tt_100C_1v80 | Q | GATE_N (falling_edge) | 2 | 152.9 | 145.5 | 44.05 | 40.06 |
| tt_100C_1v80 | Q | GATE_N (falling_edge) | 10 | 179.8 | 169.9 | 44.47 | 39.69 |
| tt_100C_1v80 | Q | GATE_N (falling_edge) | 40 | 267.1 | 232.6 | 45.03 | 39.84 |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | D | setup_rising | GATE_N | 80.8 | 207.9 |
| tt_025C_1v80 | D | hold_rising | GATE_N | -52.5 | -155.7 |
| tt_025C_1v80 | GATE_N | min_pulse_width | GATE_N | - | 194.2 |
| ss_100C_1v60 | D | setup_rising | GATE_N | 129.5 | 286.6 |
| ss_100C_1v60 | D | hold_rising | GATE_N | -83.7 | -223.3 |
| ss_100C_1v60 | GATE_N | min_pulse_width | GATE_N | - | 261.8 |
| ff_n40C_1v95 | D | setup_rising | GATE_N | 56.1 | 169.0 |
| ff_n40C_1v95 | D | hold_rising | GATE_N | -36.7 | -122.4 |
| ff_n40C_1v95 | GATE_N | min_pulse_width | GATE_N | - | 159.9 |
| tt_100C_1v80 | D | setup_rising | GATE_N | 86.6 | 196.5 |
| tt_100C_1v80 | D | hold_rising | GATE_N | -56.9 | -142.8 |
| tt_100C_1v80 | GATE_N | min_pulse_width | GATE_N | - | 187.6 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.6855 |
| ss_100C_1v60 | 3.4633 |
| ff_n40C_1v95 | 0.2875 |
| tt_100C_1v80 | 23.8590 |

## Devices (schematic netlist)

```
.subckt urow333__dlxtn_1 D GATE_N VGND VNB VPB VPWR Q
XMP0 G GATE_N VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN0 G GATE_N VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP2a X GATE_N p2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN2a X G n2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP2b p2 D VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN2b n2 D VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP1a p1 Q VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN1a n1 Q VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP1b X G p1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN1b X GATE_N n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP3 Q X VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.8 nf=1 m=1
XMN3 Q X VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.35 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
