# urow333__dlxtn_1

![layout](img/dlxtn_1.svg) ![symbol](img/dlxtn_1.sym.svg)

Size 7.20 x 3.33 um (15 sites of urow333_site), area 23.9760 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| D | input | signal | 3.26 |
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
| tt_025C_1v80 | Q | D (combinational) | 2 | 109.5 | 186.0 | 25.39 | 31.06 |
| tt_025C_1v80 | Q | D (combinational) | 10 | 136.7 | 209.7 | 25.60 | 30.56 |
| tt_025C_1v80 | Q | D (combinational) | 40 | 229.6 | 268.4 | 26.20 | 31.94 |
| tt_025C_1v80 | Q | GATE_N (falling_edge) | 2 | 152.0 | 153.2 | 43.24 | 37.54 |
| tt_025C_1v80 | Q | GATE_N (falling_edge) | 10 | 179.2 | 176.8 | 43.82 | 37.70 |
| tt_025C_1v80 | Q | GATE_N (falling_edge) | 40 | 272.2 | 235.6 | 43.81 | 37.89 |
| ss_100C_1v60 | Q | D (combinational) | 2 | 169.6 | 269.6 | 20.74 | 25.25 |
| ss_100C_1v60 | Q | D (combinational) | 10 | 206.9 | 302.6 | 20.85 | 25.45 |
| ss_100C_1v60 | Q | D (combinational) | 40 | 328.5 | 386.8 | 21.39 | 25.83 |
| ss_100C_1v60 | Q | GATE_N (falling_edge) | 2 | 223.3 | 227.6 | 35.07 | 30.19 |
| ss_100C_1v60 | Q | GATE_N (falling_edge) | 10 | 260.6 | 260.7 | 35.42 | 30.59 |
| ss_100C_1v60 | Q | GATE_N (falling_edge) | 40 | 382.1 | 344.8 | 35.36 | 30.51 |
| ff_n40C_1v95 | Q | D (combinational) | 2 | 79.7 | 143.4 | 28.74 | 36.70 |
| ff_n40C_1v95 | Q | D (combinational) | 10 | 102.8 | 161.8 | 29.15 | 36.78 |
| ff_n40C_1v95 | Q | D (combinational) | 40 | 184.6 | 207.3 | 29.86 | 36.68 |
| ff_n40C_1v95 | Q | GATE_N (falling_edge) | 2 | 117.7 | 115.2 | 50.11 | 44.37 |
| ff_n40C_1v95 | Q | GATE_N (falling_edge) | 10 | 140.8 | 133.6 | 50.19 | 43.55 |
| ff_n40C_1v95 | Q | GATE_N (falling_edge) | 40 | 222.7 | 179.0 | 50.82 | 43.89 |
| tt_100C_1v80 | Q | D (combinational) | 2 | 115.6 | 177.6 | 26.71 | 34.94 |
| tt_100C_1v80 | Q | D (combinational) | 10 | 142.2 | 201.6 | 26.75 | 34.21 |
| tt_100C_1v80 | Q | D (combinational) | 40 | 229.4 | 263.9 | 26.68 | 33.87 |
| tt_100C_1v80 | Q | GATE_N (falling_edge) | 2 | 154.0 | 147.2 | 45.03 | 40.54 |
| tt_100C_1v80 | Q | GATE_N (falling_edge) | 10 | 180.5 | 171.2 | 45.25 | 40.04 |
| tt_100C_1v80 | Q | GATE_N (falling_edge) | 40 | 267.8 | 233.5 | 45.61 | 40.06 |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | D | setup_rising | GATE_N | 81.6 | 209.5 |
| tt_025C_1v80 | D | hold_rising | GATE_N | -52.8 | -156.3 |
| tt_025C_1v80 | GATE_N | min_pulse_width | GATE_N | - | 194.5 |
| ss_100C_1v60 | D | setup_rising | GATE_N | 130.8 | 287.2 |
| ss_100C_1v60 | D | hold_rising | GATE_N | -84.3 | -224.0 |
| ss_100C_1v60 | GATE_N | min_pulse_width | GATE_N | - | 262.7 |
| ff_n40C_1v95 | D | setup_rising | GATE_N | 56.6 | 169.7 |
| ff_n40C_1v95 | D | hold_rising | GATE_N | -36.9 | -122.8 |
| ff_n40C_1v95 | GATE_N | min_pulse_width | GATE_N | - | 160.0 |
| tt_100C_1v80 | D | setup_rising | GATE_N | 87.5 | 197.5 |
| tt_100C_1v80 | D | hold_rising | GATE_N | -57.3 | -143.3 |
| tt_100C_1v80 | GATE_N | min_pulse_width | GATE_N | - | 187.9 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.6855 |
| ss_100C_1v60 | 3.4645 |
| ff_n40C_1v95 | 0.2875 |
| tt_100C_1v80 | 23.8604 |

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
