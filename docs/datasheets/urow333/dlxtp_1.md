# urow333__dlxtp_1

![layout](img/dlxtp_1.svg) ![symbol](img/dlxtp_1.sym.svg)

Size 6.72 x 3.33 um (14 sites of urow333_site), area 22.3776 um^2.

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

## Function

A D latch: Q follows D while the latch is open (GATE high) and holds while it is closed.

- Liberty: `latch (IQ, IQ_N)`, enable `GATE`, data_in `D`
- Q = IQ

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded); `-` where the arc has no such edge.

| corner | output | arc | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | Q | D (combinational) | 2 | 99.6 | 174.8 | 19.36 | 31.91 |
| tt_025C_1v80 | Q | D (combinational) | 10 | 128.9 | 197.9 | 19.21 | 31.71 |
| tt_025C_1v80 | Q | D (combinational) | 40 | 220.8 | 258.7 | 19.78 | 31.79 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 2 | 90.3 | 179.5 | 20.34 | 27.31 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 10 | 119.8 | 202.5 | 20.30 | 26.99 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 40 | 212.0 | 262.5 | 20.91 | 27.13 |
| ss_100C_1v60 | Q | D (combinational) | 2 | 152.6 | 253.3 | 15.82 | 24.59 |
| ss_100C_1v60 | Q | D (combinational) | 10 | 193.1 | 287.4 | 16.34 | 25.05 |
| ss_100C_1v60 | Q | D (combinational) | 40 | 313.3 | 372.7 | 16.84 | 25.34 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 2 | 136.8 | 267.6 | 16.72 | 21.21 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 10 | 177.2 | 299.6 | 17.24 | 21.67 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 40 | 297.7 | 385.6 | 17.88 | 21.76 |
| ff_n40C_1v95 | Q | D (combinational) | 2 | 73.0 | 134.9 | 22.07 | 37.66 |
| ff_n40C_1v95 | Q | D (combinational) | 10 | 97.3 | 154.0 | 22.27 | 36.66 |
| ff_n40C_1v95 | Q | D (combinational) | 40 | 178.4 | 200.6 | 22.32 | 36.63 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 2 | 67.2 | 133.6 | 23.13 | 31.81 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 10 | 91.4 | 150.9 | 23.63 | 30.67 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 40 | 172.7 | 197.5 | 23.78 | 30.83 |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | D | setup_falling | GATE | 98.4 | 150.0 |
| tt_025C_1v80 | D | hold_falling | GATE | -65.9 | -115.6 |
| tt_025C_1v80 | GATE | min_pulse_width | GATE | 195.3 | - |
| ss_100C_1v60 | D | setup_falling | GATE | 152.8 | 214.2 |
| ss_100C_1v60 | D | hold_falling | GATE | -106.7 | -165.2 |
| ss_100C_1v60 | GATE | min_pulse_width | GATE | 265.1 | - |
| ff_n40C_1v95 | D | setup_falling | GATE | 72.1 | 119.9 |
| ff_n40C_1v95 | D | hold_falling | GATE | -44.1 | -88.3 |
| ff_n40C_1v95 | GATE | min_pulse_width | GATE | 160.0 | - |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.1017 |
| ss_100C_1v60 | 5.8505 |
| ff_n40C_1v95 | 0.3697 |

## Devices (schematic netlist)

```
.subckt urow333__dlxtp_1 D GATE VGND VNB VPB VPWR Q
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
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
