# urow272__dlxtn_1

![layout](img/dlxtn_1.svg) ![symbol](img/dlxtn_1.sym.svg)

Size 5.98 x 2.72 um (13 sites of urow272_site), area 16.2656 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| D | input | signal | 2.35 |
| GATE_N | input | clock | 3.92 |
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
| tt_025C_1v80 | Q | D (combinational) | 2 | 120.6 | 183.2 | 19.16 | 23.17 |
| tt_025C_1v80 | Q | D (combinational) | 10 | 155.0 | 214.8 | 19.73 | 23.78 |
| tt_025C_1v80 | Q | D (combinational) | 40 | 269.3 | 293.8 | 19.51 | 23.86 |
| tt_025C_1v80 | Q | GATE_N (falling_edge) | 2 | 162.8 | 153.6 | 33.31 | 27.74 |
| tt_025C_1v80 | Q | GATE_N (falling_edge) | 10 | 197.2 | 185.2 | 33.71 | 28.21 |
| tt_025C_1v80 | Q | GATE_N (falling_edge) | 40 | 311.6 | 264.1 | 34.04 | 28.58 |
| ss_100C_1v60 | Q | D (combinational) | 2 | 195.7 | 270.4 | 15.40 | 18.29 |
| ss_100C_1v60 | Q | D (combinational) | 10 | 244.8 | 316.8 | 14.94 | 18.26 |
| ss_100C_1v60 | Q | D (combinational) | 40 | 398.9 | 436.8 | 16.01 | 18.81 |
| ss_100C_1v60 | Q | GATE_N (falling_edge) | 2 | 249.4 | 231.5 | 26.80 | 22.08 |
| ss_100C_1v60 | Q | GATE_N (falling_edge) | 10 | 298.5 | 278.0 | 27.09 | 22.53 |
| ss_100C_1v60 | Q | GATE_N (falling_edge) | 40 | 452.4 | 397.9 | 27.49 | 23.17 |
| ff_n40C_1v95 | Q | D (combinational) | 2 | 83.8 | 135.0 | 21.83 | 27.14 |
| ff_n40C_1v95 | Q | D (combinational) | 10 | 110.3 | 158.6 | 21.87 | 26.95 |
| ff_n40C_1v95 | Q | D (combinational) | 40 | 201.9 | 216.8 | 22.77 | 26.89 |
| ff_n40C_1v95 | Q | GATE_N (falling_edge) | 2 | 119.2 | 111.6 | 38.58 | 32.75 |
| ff_n40C_1v95 | Q | GATE_N (falling_edge) | 10 | 145.8 | 135.2 | 38.81 | 32.61 |
| ff_n40C_1v95 | Q | GATE_N (falling_edge) | 40 | 237.3 | 193.3 | 39.13 | 32.68 |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | D | setup_rising | GATE_N | 93.1 | 207.5 |
| tt_025C_1v80 | D | hold_rising | GATE_N | -60.1 | -153.8 |
| tt_025C_1v80 | GATE_N | min_pulse_width | GATE_N | - | 196.6 |
| ss_100C_1v60 | D | setup_rising | GATE_N | 156.5 | 288.6 |
| ss_100C_1v60 | D | hold_rising | GATE_N | -101.8 | -223.1 |
| ss_100C_1v60 | GATE_N | min_pulse_width | GATE_N | - | 267.9 |
| ff_n40C_1v95 | D | setup_rising | GATE_N | 62.1 | 162.0 |
| ff_n40C_1v95 | D | hold_rising | GATE_N | -40.4 | -115.9 |
| ff_n40C_1v95 | GATE_N | min_pulse_width | GATE_N | - | 157.0 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.4983 |
| ss_100C_1v60 | 2.6153 |
| ff_n40C_1v95 | 0.2406 |

## Devices (schematic netlist)

```
.subckt urow272__dlxtn_1 D GATE_N VGND VNB VPB VPWR Q
XMP0 G GATE_N VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN0 G GATE_N VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP2a X GATE_N p2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN2a X G n2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP2b p2 D VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN2b n2 D VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP1a p1 Q VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN1a n1 Q VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP1b X G p1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN1b X GATE_N n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP3 Q X VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.44 nf=1 m=1
XMN3 Q X VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.9 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
