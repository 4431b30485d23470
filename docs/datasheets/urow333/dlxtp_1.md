# urow333__dlxtp_1

![layout](img/dlxtp_1.svg) ![symbol](img/dlxtp_1.sym.svg)

Size 6.72 x 3.33 um (14 sites of urow333_site), area 22.3776 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| D | input | signal | 3.00 |
| GATE | input | clock | 5.69 |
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
| tt_025C_1v80 | Q | D (combinational) | 2 | 98.7 | 175.7 | 17.99 | 32.11 |
| tt_025C_1v80 | Q | D (combinational) | 10 | 126.5 | 200.6 | 18.18 | 32.48 |
| tt_025C_1v80 | Q | D (combinational) | 40 | 219.5 | 259.9 | 19.04 | 32.86 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 2 | 89.8 | 181.1 | 20.25 | 26.48 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 10 | 117.9 | 206.0 | 19.93 | 25.98 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 40 | 211.2 | 265.3 | 20.86 | 26.19 |
| ss_100C_1v60 | Q | D (combinational) | 2 | 152.5 | 254.2 | 14.81 | 25.82 |
| ss_100C_1v60 | Q | D (combinational) | 10 | 190.9 | 289.1 | 15.08 | 25.48 |
| ss_100C_1v60 | Q | D (combinational) | 40 | 312.8 | 374.1 | 15.54 | 26.00 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 2 | 136.4 | 268.3 | 16.71 | 21.10 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 10 | 175.0 | 303.1 | 16.97 | 21.09 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 40 | 297.2 | 388.0 | 17.83 | 21.96 |
| ff_n40C_1v95 | Q | D (combinational) | 2 | 71.9 | 135.7 | 20.36 | 38.99 |
| ff_n40C_1v95 | Q | D (combinational) | 10 | 95.4 | 155.1 | 20.58 | 37.35 |
| ff_n40C_1v95 | Q | D (combinational) | 40 | 177.3 | 201.0 | 21.33 | 38.31 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 2 | 66.8 | 135.0 | 23.32 | 32.15 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 10 | 90.4 | 154.4 | 23.41 | 30.90 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 40 | 172.5 | 200.2 | 23.78 | 30.51 |
| tt_100C_1v80 | Q | D (combinational) | 2 | 104.6 | 167.7 | 19.26 | 35.21 |
| tt_100C_1v80 | Q | D (combinational) | 10 | 131.9 | 192.9 | 19.37 | 34.30 |
| tt_100C_1v80 | Q | D (combinational) | 40 | 219.3 | 255.8 | 19.52 | 34.32 |
| tt_100C_1v80 | Q | GATE (rising_edge) | 2 | 93.8 | 176.4 | 21.49 | 29.56 |
| tt_100C_1v80 | Q | GATE (rising_edge) | 10 | 121.3 | 201.6 | 21.71 | 28.63 |
| tt_100C_1v80 | Q | GATE (rising_edge) | 40 | 209.1 | 264.4 | 22.19 | 28.44 |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | D | setup_falling | GATE | 99.2 | 153.0 |
| tt_025C_1v80 | D | hold_falling | GATE | -67.0 | -113.4 |
| tt_025C_1v80 | GATE | min_pulse_width | GATE | 197.7 | - |
| ss_100C_1v60 | D | setup_falling | GATE | 152.1 | 217.7 |
| ss_100C_1v60 | D | hold_falling | GATE | -108.8 | -165.9 |
| ss_100C_1v60 | GATE | min_pulse_width | GATE | 268.4 | - |
| ff_n40C_1v95 | D | setup_falling | GATE | 71.2 | 120.9 |
| ff_n40C_1v95 | D | hold_falling | GATE | -44.1 | -87.7 |
| ff_n40C_1v95 | GATE | min_pulse_width | GATE | 162.5 | - |
| tt_100C_1v80 | D | setup_falling | GATE | 107.4 | 145.0 |
| tt_100C_1v80 | D | hold_falling | GATE | -73.2 | -103.4 |
| tt_100C_1v80 | GATE | min_pulse_width | GATE | 194.1 | - |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.1017 |
| ss_100C_1v60 | 5.8505 |
| ff_n40C_1v95 | 0.3697 |
| tt_100C_1v80 | 41.4784 |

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
