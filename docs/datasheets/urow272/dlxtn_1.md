# urow272__dlxtn_1

![layout](img/dlxtn_1.svg) ![symbol](img/dlxtn_1.sym.svg)

Size 5.98 x 2.72 um (13 sites of urow272_site), area 16.2656 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| D | input | signal | 2.43 |
| GATE_N | input | clock | 3.91 |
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
| tt_025C_1v80 | Q | D (combinational) | 2 | 120.6 | 183.2 | 18.99 | 23.09 |
| tt_025C_1v80 | Q | D (combinational) | 10 | 155.1 | 214.8 | 19.16 | 23.33 |
| tt_025C_1v80 | Q | D (combinational) | 40 | 269.4 | 293.8 | 19.67 | 23.29 |
| tt_025C_1v80 | Q | GATE_N (falling_edge) | 2 | 162.8 | 153.6 | 33.42 | 27.95 |
| tt_025C_1v80 | Q | GATE_N (falling_edge) | 10 | 197.2 | 185.2 | 33.51 | 27.92 |
| tt_025C_1v80 | Q | GATE_N (falling_edge) | 40 | 311.6 | 264.1 | 34.28 | 28.78 |
| ss_100C_1v60 | Q | D (combinational) | 2 | 195.7 | 270.5 | 15.39 | 18.20 |
| ss_100C_1v60 | Q | D (combinational) | 10 | 244.9 | 316.8 | 15.53 | 18.60 |
| ss_100C_1v60 | Q | D (combinational) | 40 | 398.9 | 436.7 | 15.86 | 18.83 |
| ss_100C_1v60 | Q | GATE_N (falling_edge) | 2 | 249.4 | 231.4 | 26.93 | 22.34 |
| ss_100C_1v60 | Q | GATE_N (falling_edge) | 10 | 298.4 | 277.9 | 27.46 | 22.99 |
| ss_100C_1v60 | Q | GATE_N (falling_edge) | 40 | 452.4 | 397.9 | 27.55 | 23.19 |
| ff_n40C_1v95 | Q | D (combinational) | 2 | 83.8 | 135.0 | 21.78 | 27.38 |
| ff_n40C_1v95 | Q | D (combinational) | 10 | 110.3 | 158.6 | 21.85 | 27.03 |
| ff_n40C_1v95 | Q | D (combinational) | 40 | 201.9 | 216.8 | 22.52 | 27.24 |
| ff_n40C_1v95 | Q | GATE_N (falling_edge) | 2 | 119.1 | 111.6 | 38.44 | 32.46 |
| ff_n40C_1v95 | Q | GATE_N (falling_edge) | 10 | 145.8 | 135.2 | 39.44 | 32.83 |
| ff_n40C_1v95 | Q | GATE_N (falling_edge) | 40 | 237.3 | 193.3 | 38.93 | 32.57 |
| tt_100C_1v80 | Q | D (combinational) | 2 | 127.2 | 175.3 | 20.03 | 25.17 |
| tt_100C_1v80 | Q | D (combinational) | 10 | 161.0 | 207.6 | 20.07 | 24.79 |
| tt_100C_1v80 | Q | D (combinational) | 40 | 268.2 | 292.3 | 20.34 | 24.86 |
| tt_100C_1v80 | Q | GATE_N (falling_edge) | 2 | 164.8 | 147.8 | 35.24 | 30.39 |
| tt_100C_1v80 | Q | GATE_N (falling_edge) | 10 | 198.6 | 180.2 | 35.05 | 29.95 |
| tt_100C_1v80 | Q | GATE_N (falling_edge) | 40 | 305.9 | 264.8 | 34.45 | 29.42 |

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
| tt_100C_1v80 | D | setup_rising | GATE_N | 99.5 | 195.2 |
| tt_100C_1v80 | D | hold_rising | GATE_N | -64.6 | -140.9 |
| tt_100C_1v80 | GATE_N | min_pulse_width | GATE_N | - | 189.4 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.4983 |
| ss_100C_1v60 | 2.6153 |
| ff_n40C_1v95 | 0.2406 |
| tt_100C_1v80 | 16.3142 |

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
