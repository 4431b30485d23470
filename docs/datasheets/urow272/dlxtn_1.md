# urow272__dlxtn_1

![layout](img/dlxtn_1.svg) ![symbol](img/dlxtn_1.sym.svg)

Size 5.98 x 2.72 um (13 sites of urow272_site), area 16.2656 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| D | input | signal | 1.89 |
| GATE_N | input | clock | 3.31 |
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
| tt_025C_1v80 | Q | D (combinational) | 2 | 122.7 | 182.6 | 19.86 | 22.52 |
| tt_025C_1v80 | Q | D (combinational) | 10 | 158.7 | 212.8 | 19.94 | 22.67 |
| tt_025C_1v80 | Q | D (combinational) | 40 | 271.1 | 292.9 | 20.58 | 22.67 |
| tt_025C_1v80 | Q | GATE_N (falling_edge) | 2 | 164.7 | 152.0 | 33.96 | 27.99 |
| tt_025C_1v80 | Q | GATE_N (falling_edge) | 10 | 201.0 | 184.4 | 34.65 | 28.55 |
| tt_025C_1v80 | Q | GATE_N (falling_edge) | 40 | 312.7 | 263.4 | 33.89 | 28.34 |
| ss_100C_1v60 | Q | D (combinational) | 2 | 195.8 | 270.1 | 16.51 | 17.55 |
| ss_100C_1v60 | Q | D (combinational) | 10 | 246.1 | 315.0 | 16.84 | 17.97 |
| ss_100C_1v60 | Q | D (combinational) | 40 | 398.5 | 435.4 | 17.29 | 18.14 |
| ss_100C_1v60 | Q | GATE_N (falling_edge) | 2 | 249.5 | 230.5 | 26.84 | 22.21 |
| ss_100C_1v60 | Q | GATE_N (falling_edge) | 10 | 300.5 | 276.8 | 27.12 | 22.73 |
| ss_100C_1v60 | Q | GATE_N (falling_edge) | 40 | 452.9 | 396.6 | 27.20 | 22.98 |
| ff_n40C_1v95 | Q | D (combinational) | 2 | 85.0 | 134.1 | 23.18 | 26.00 |
| ff_n40C_1v95 | Q | D (combinational) | 10 | 113.5 | 155.8 | 23.08 | 26.05 |
| ff_n40C_1v95 | Q | D (combinational) | 40 | 204.0 | 216.4 | 23.31 | 26.09 |
| ff_n40C_1v95 | Q | GATE_N (falling_edge) | 2 | 120.1 | 110.6 | 38.50 | 32.45 |
| ff_n40C_1v95 | Q | GATE_N (falling_edge) | 10 | 148.7 | 135.3 | 38.07 | 32.51 |
| ff_n40C_1v95 | Q | GATE_N (falling_edge) | 40 | 238.2 | 193.0 | 38.54 | 32.69 |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | D | setup_rising | GATE_N | 89.9 | 207.3 |
| tt_025C_1v80 | D | hold_rising | GATE_N | -60.3 | -151.3 |
| tt_025C_1v80 | GATE_N | min_pulse_width | GATE_N | - | 193.9 |
| ss_100C_1v60 | D | setup_rising | GATE_N | 155.2 | 287.0 |
| ss_100C_1v60 | D | hold_rising | GATE_N | -99.7 | -220.0 |
| ss_100C_1v60 | GATE_N | min_pulse_width | GATE_N | - | 264.4 |
| ff_n40C_1v95 | D | setup_rising | GATE_N | 60.3 | 161.3 |
| ff_n40C_1v95 | D | hold_rising | GATE_N | -40.4 | -114.3 |
| ff_n40C_1v95 | GATE_N | min_pulse_width | GATE_N | - | 154.5 |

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
