# urow333__dlxtp_1

![layout](img/dlxtp_1.svg) ![symbol](img/dlxtp_1.sym.svg)

Size 6.72 x 3.33 um (14 sites of urow333_site), area 22.3776 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| D | input | signal | 3.21 |
| GATE | input | clock | 5.63 |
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
| tt_025C_1v80 | Q | D (combinational) | 2 | 98.7 | 175.7 | 17.98 | 32.38 |
| tt_025C_1v80 | Q | D (combinational) | 10 | 126.5 | 200.6 | 18.49 | 32.03 |
| tt_025C_1v80 | Q | D (combinational) | 40 | 219.5 | 260.0 | 18.77 | 32.54 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 2 | 89.8 | 181.1 | 20.47 | 26.66 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 10 | 117.9 | 206.0 | 20.77 | 26.64 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 40 | 211.2 | 265.3 | 21.40 | 26.97 |
| ss_100C_1v60 | Q | D (combinational) | 2 | 152.5 | 254.2 | 14.77 | 25.61 |
| ss_100C_1v60 | Q | D (combinational) | 10 | 190.9 | 289.1 | 15.06 | 25.53 |
| ss_100C_1v60 | Q | D (combinational) | 40 | 312.8 | 374.1 | 15.72 | 26.06 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 2 | 136.4 | 268.3 | 16.71 | 21.24 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 10 | 175.1 | 303.1 | 17.23 | 21.43 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 40 | 297.2 | 388.0 | 17.50 | 21.70 |
| ff_n40C_1v95 | Q | D (combinational) | 2 | 71.9 | 135.7 | 20.45 | 39.14 |
| ff_n40C_1v95 | Q | D (combinational) | 10 | 95.4 | 155.2 | 20.48 | 37.89 |
| ff_n40C_1v95 | Q | D (combinational) | 40 | 177.2 | 201.1 | 21.06 | 37.86 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 2 | 66.8 | 135.0 | 23.13 | 31.97 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 10 | 90.4 | 154.4 | 23.40 | 31.24 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 40 | 172.5 | 200.2 | 24.21 | 30.86 |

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
