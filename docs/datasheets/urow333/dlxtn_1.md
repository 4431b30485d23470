# urow333__dlxtn_1

![layout](img/dlxtn_1.svg) ![symbol](img/dlxtn_1.sym.svg)

Size 7.20 x 3.33 um (15 sites of urow333_site), area 23.9760 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| D | input | signal | 2.56 |
| GATE_N | input | clock | 4.22 |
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
| tt_025C_1v80 | Q | D (combinational) | 2 | 111.2 | 185.0 | 26.47 | 31.09 |
| tt_025C_1v80 | Q | D (combinational) | 10 | 141.5 | 206.6 | 26.12 | 30.89 |
| tt_025C_1v80 | Q | D (combinational) | 40 | 231.4 | 267.1 | 27.22 | 30.96 |
| tt_025C_1v80 | Q | GATE_N (falling_edge) | 2 | 152.8 | 151.2 | 43.31 | 37.70 |
| tt_025C_1v80 | Q | GATE_N (falling_edge) | 10 | 183.1 | 176.0 | 42.74 | 37.98 |
| tt_025C_1v80 | Q | GATE_N (falling_edge) | 40 | 273.5 | 233.8 | 43.99 | 38.12 |
| ss_100C_1v60 | Q | D (combinational) | 2 | 170.3 | 269.3 | 22.06 | 24.24 |
| ss_100C_1v60 | Q | D (combinational) | 10 | 207.8 | 300.0 | 22.62 | 24.75 |
| ss_100C_1v60 | Q | D (combinational) | 40 | 328.4 | 384.9 | 23.04 | 24.83 |
| ss_100C_1v60 | Q | GATE_N (falling_edge) | 2 | 224.1 | 226.5 | 35.14 | 30.02 |
| ss_100C_1v60 | Q | GATE_N (falling_edge) | 10 | 262.1 | 258.1 | 35.41 | 30.34 |
| ss_100C_1v60 | Q | GATE_N (falling_edge) | 40 | 382.5 | 343.0 | 35.98 | 30.92 |
| ff_n40C_1v95 | Q | D (combinational) | 2 | 81.0 | 142.0 | 30.61 | 36.39 |
| ff_n40C_1v95 | Q | D (combinational) | 10 | 105.2 | 159.5 | 30.71 | 36.08 |
| ff_n40C_1v95 | Q | D (combinational) | 40 | 186.5 | 206.3 | 30.85 | 35.79 |
| ff_n40C_1v95 | Q | GATE_N (falling_edge) | 2 | 118.9 | 114.1 | 49.71 | 43.92 |
| ff_n40C_1v95 | Q | GATE_N (falling_edge) | 10 | 143.5 | 132.7 | 49.09 | 42.86 |
| ff_n40C_1v95 | Q | GATE_N (falling_edge) | 40 | 223.6 | 177.1 | 49.86 | 43.09 |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | D | setup_rising | GATE_N | 80.4 | 208.0 |
| tt_025C_1v80 | D | hold_rising | GATE_N | -53.3 | -154.2 |
| tt_025C_1v80 | GATE_N | min_pulse_width | GATE_N | - | 191.8 |
| ss_100C_1v60 | D | setup_rising | GATE_N | 129.0 | 285.0 |
| ss_100C_1v60 | D | hold_rising | GATE_N | -83.0 | -222.7 |
| ss_100C_1v60 | GATE_N | min_pulse_width | GATE_N | - | 260.9 |
| ff_n40C_1v95 | D | setup_rising | GATE_N | 56.1 | 169.6 |
| ff_n40C_1v95 | D | hold_rising | GATE_N | -35.8 | -122.2 |
| ff_n40C_1v95 | GATE_N | min_pulse_width | GATE_N | - | 157.9 |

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
