# urow333__dlxtp_1

![layout](img/dlxtp_1.svg) ![symbol](img/dlxtp_1.sym.svg)

Size 5.76 x 3.33 um (12 sites of urow333_site), area 19.1808 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| D | input | signal | 3.16 |
| GATE | input | clock | 6.33 |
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
| tt_025C_1v80 | Q | D (combinational) | 2 | 101.2 | 179.9 | 19.03 | 34.14 |
| tt_025C_1v80 | Q | D (combinational) | 10 | 129.1 | 204.9 | 19.30 | 33.45 |
| tt_025C_1v80 | Q | D (combinational) | 40 | 222.2 | 264.6 | 20.18 | 33.86 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 2 | 92.3 | 185.7 | 21.24 | 27.87 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 10 | 120.3 | 210.7 | 21.71 | 27.78 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 40 | 213.7 | 270.4 | 22.20 | 27.94 |
| ss_100C_1v60 | Q | D (combinational) | 2 | 156.7 | 260.9 | 15.69 | 26.46 |
| ss_100C_1v60 | Q | D (combinational) | 10 | 195.2 | 295.8 | 15.91 | 26.01 |
| ss_100C_1v60 | Q | D (combinational) | 40 | 317.2 | 381.4 | 16.56 | 26.76 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 2 | 140.4 | 275.5 | 17.42 | 21.92 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 10 | 179.1 | 310.4 | 17.98 | 22.32 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 40 | 301.5 | 395.9 | 18.30 | 22.48 |
| ff_n40C_1v95 | Q | D (combinational) | 2 | 73.7 | 138.8 | 21.50 | 39.91 |
| ff_n40C_1v95 | Q | D (combinational) | 10 | 97.1 | 158.1 | 21.63 | 38.45 |
| ff_n40C_1v95 | Q | D (combinational) | 40 | 179.1 | 204.4 | 22.67 | 38.44 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 2 | 68.5 | 138.4 | 24.21 | 33.29 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 10 | 92.1 | 157.8 | 24.48 | 32.04 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 40 | 174.3 | 203.9 | 25.36 | 32.18 |
| tt_100C_1v80 | Q | D (combinational) | 2 | 107.2 | 171.7 | 20.19 | 37.77 |
| tt_100C_1v80 | Q | D (combinational) | 10 | 134.6 | 197.0 | 20.43 | 34.41 |
| tt_100C_1v80 | Q | D (combinational) | 40 | 222.1 | 260.2 | 20.61 | 35.29 |
| tt_100C_1v80 | Q | GATE (rising_edge) | 2 | 96.4 | 180.9 | 22.41 | 30.89 |
| tt_100C_1v80 | Q | GATE (rising_edge) | 10 | 123.9 | 206.1 | 22.43 | 30.11 |
| tt_100C_1v80 | Q | GATE (rising_edge) | 40 | 211.7 | 269.3 | 23.12 | 29.17 |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | D | setup_falling | GATE | 101.2 | 156.4 |
| tt_025C_1v80 | D | hold_falling | GATE | -68.3 | -115.9 |
| tt_025C_1v80 | GATE | min_pulse_width | GATE | 202.3 | - |
| ss_100C_1v60 | D | setup_falling | GATE | 155.4 | 223.7 |
| ss_100C_1v60 | D | hold_falling | GATE | -111.1 | -169.9 |
| ss_100C_1v60 | GATE | min_pulse_width | GATE | 273.9 | - |
| ff_n40C_1v95 | D | setup_falling | GATE | 72.5 | 123.5 |
| ff_n40C_1v95 | D | hold_falling | GATE | -45.0 | -89.4 |
| ff_n40C_1v95 | GATE | min_pulse_width | GATE | 165.8 | - |
| tt_100C_1v80 | D | setup_falling | GATE | 109.5 | 147.9 |
| tt_100C_1v80 | D | hold_falling | GATE | -74.6 | -105.6 |
| tt_100C_1v80 | GATE | min_pulse_width | GATE | 197.5 | - |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.1017 |
| ss_100C_1v60 | 5.8512 |
| ff_n40C_1v95 | 0.3697 |
| tt_100C_1v80 | 41.4792 |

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
