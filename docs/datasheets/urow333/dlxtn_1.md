# urow333__dlxtn_1

![layout](img/dlxtn_1.svg) ![symbol](img/dlxtn_1.sym.svg)

Size 7.20 x 3.33 um (15 sites of urow333_site), area 23.9760 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| D | input | signal | 3.28 |
| GATE_N | input | clock | 4.97 |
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
| tt_025C_1v80 | Q | D (combinational) | 2 | 109.5 | 186.0 | 25.12 | 31.82 |
| tt_025C_1v80 | Q | D (combinational) | 10 | 136.7 | 209.6 | 25.70 | 31.57 |
| tt_025C_1v80 | Q | D (combinational) | 40 | 229.6 | 268.4 | 26.16 | 31.77 |
| tt_025C_1v80 | Q | GATE_N (falling_edge) | 2 | 152.0 | 153.2 | 43.25 | 37.49 |
| tt_025C_1v80 | Q | GATE_N (falling_edge) | 10 | 179.3 | 176.9 | 43.58 | 37.60 |
| tt_025C_1v80 | Q | GATE_N (falling_edge) | 40 | 272.2 | 235.6 | 44.01 | 38.03 |
| ss_100C_1v60 | Q | D (combinational) | 2 | 169.6 | 269.6 | 20.68 | 25.26 |
| ss_100C_1v60 | Q | D (combinational) | 10 | 206.9 | 302.6 | 21.39 | 25.44 |
| ss_100C_1v60 | Q | D (combinational) | 40 | 328.5 | 386.7 | 21.71 | 25.81 |
| ss_100C_1v60 | Q | GATE_N (falling_edge) | 2 | 223.4 | 227.6 | 35.16 | 30.23 |
| ss_100C_1v60 | Q | GATE_N (falling_edge) | 10 | 260.6 | 260.7 | 35.32 | 30.44 |
| ss_100C_1v60 | Q | GATE_N (falling_edge) | 40 | 382.2 | 344.8 | 35.63 | 30.88 |
| ff_n40C_1v95 | Q | D (combinational) | 2 | 79.7 | 143.3 | 29.13 | 37.50 |
| ff_n40C_1v95 | Q | D (combinational) | 10 | 102.8 | 161.8 | 29.05 | 36.71 |
| ff_n40C_1v95 | Q | D (combinational) | 40 | 184.6 | 207.3 | 29.34 | 36.75 |
| ff_n40C_1v95 | Q | GATE_N (falling_edge) | 2 | 117.7 | 115.2 | 50.10 | 44.36 |
| ff_n40C_1v95 | Q | GATE_N (falling_edge) | 10 | 140.9 | 133.6 | 50.29 | 43.64 |
| ff_n40C_1v95 | Q | GATE_N (falling_edge) | 40 | 222.7 | 179.0 | 50.78 | 43.74 |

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

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.6855 |
| ss_100C_1v60 | 3.4645 |
| ff_n40C_1v95 | 0.2875 |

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
