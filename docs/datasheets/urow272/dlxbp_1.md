# urow272__dlxbp_1

![layout](img/dlxbp_1.svg) ![symbol](img/dlxbp_1.sym.svg)

Size 7.36 x 2.72 um (16 sites of urow272_site), area 20.0192 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| D | input | signal | 1.81 |
| GATE | input | clock | 3.80 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Q | output | signal |  |
| Q_N | output | signal |  |

## Function

A D latch: Q follows D while the latch is open (GATE high) and holds while it is closed.

- Liberty: `latch (IQ, IQ_N)`, enable `GATE`, data_in `D`
- Q = IQ
- Q_N = IQ_N

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded); `-` where the arc has no such edge.

| corner | output | arc | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | Q | D (combinational) | 2 | 123.0 | 184.9 | 20.68 | 28.70 |
| tt_025C_1v80 | Q | D (combinational) | 10 | 158.1 | 214.4 | 21.54 | 28.73 |
| tt_025C_1v80 | Q | D (combinational) | 40 | 270.6 | 293.4 | 21.73 | 29.69 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 2 | 112.0 | 195.6 | 21.24 | 25.03 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 10 | 147.5 | 226.9 | 21.95 | 24.96 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 40 | 260.0 | 304.7 | 22.52 | 26.24 |
| tt_025C_1v80 | Q_N | D (combinational) | 2 | 231.8 | 154.3 | - | - |
| tt_025C_1v80 | Q_N | D (combinational) | 10 | 338.5 | 241.5 | - | - |
| tt_025C_1v80 | Q_N | D (combinational) | 40 | 675.5 | 548.7 | - | - |
| tt_025C_1v80 | Q_N | GATE (rising_edge) | 2 | 244.0 | 143.9 | - | - |
| tt_025C_1v80 | Q_N | GATE (rising_edge) | 10 | 349.0 | 230.7 | - | - |
| tt_025C_1v80 | Q_N | GATE (rising_edge) | 40 | 686.5 | 538.1 | - | - |
| ss_100C_1v60 | Q | D (combinational) | 2 | 195.6 | 273.5 | 17.00 | 22.86 |
| ss_100C_1v60 | Q | D (combinational) | 10 | 244.6 | 317.3 | 17.48 | 23.21 |
| ss_100C_1v60 | Q | D (combinational) | 40 | 396.4 | 436.5 | 18.09 | 23.53 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 2 | 175.6 | 296.8 | 17.65 | 20.22 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 10 | 223.8 | 341.1 | 18.26 | 20.35 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 40 | 376.7 | 460.2 | 18.84 | 20.93 |
| ss_100C_1v60 | Q_N | D (combinational) | 2 | 340.8 | 250.4 | - | - |
| ss_100C_1v60 | Q_N | D (combinational) | 10 | 485.9 | 381.5 | - | - |
| ss_100C_1v60 | Q_N | D (combinational) | 40 | 968.8 | 844.0 | - | - |
| ss_100C_1v60 | Q_N | GATE (rising_edge) | 2 | 365.1 | 228.8 | - | - |
| ss_100C_1v60 | Q_N | GATE (rising_edge) | 10 | 510.5 | 362.1 | - | - |
| ss_100C_1v60 | Q_N | GATE (rising_edge) | 40 | 992.7 | 824.3 | - | - |
| ff_n40C_1v95 | Q | D (combinational) | 2 | 85.7 | 136.3 | 23.69 | 33.93 |
| ff_n40C_1v95 | Q | D (combinational) | 10 | 113.8 | 159.5 | 24.26 | 33.13 |
| ff_n40C_1v95 | Q | D (combinational) | 40 | 204.3 | 217.2 | 24.50 | 33.74 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 2 | 79.8 | 140.4 | 24.52 | 29.37 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 10 | 106.7 | 161.4 | 25.29 | 28.55 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 40 | 197.8 | 219.6 | 25.41 | 29.21 |
| ff_n40C_1v95 | Q_N | D (combinational) | 2 | 173.4 | 105.9 | - | - |
| ff_n40C_1v95 | Q_N | D (combinational) | 10 | 254.4 | 170.6 | - | - |
| ff_n40C_1v95 | Q_N | D (combinational) | 40 | 514.6 | 398.4 | - | - |
| ff_n40C_1v95 | Q_N | GATE (rising_edge) | 2 | 177.4 | 100.8 | - | - |
| ff_n40C_1v95 | Q_N | GATE (rising_edge) | 10 | 255.6 | 164.5 | - | - |
| ff_n40C_1v95 | Q_N | GATE (rising_edge) | 40 | 516.9 | 392.1 | - | - |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | D | setup_falling | GATE | 122.3 | 157.5 |
| tt_025C_1v80 | D | hold_falling | GATE | -79.6 | -113.5 |
| tt_025C_1v80 | GATE | min_pulse_width | GATE | 207.7 | - |
| ss_100C_1v60 | D | setup_falling | GATE | 196.2 | 228.7 |
| ss_100C_1v60 | D | hold_falling | GATE | -137.3 | -170.4 |
| ss_100C_1v60 | GATE | min_pulse_width | GATE | 290.7 | - |
| ff_n40C_1v95 | D | setup_falling | GATE | 83.9 | 120.0 |
| ff_n40C_1v95 | D | hold_falling | GATE | -52.5 | -83.6 |
| ff_n40C_1v95 | GATE | min_pulse_width | GATE | 164.9 | - |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.9177 |
| ss_100C_1v60 | 5.2862 |
| ff_n40C_1v95 | 0.3323 |

## Devices (schematic netlist)

```
.subckt urow272__dlxbp_1 D GATE VGND VNB VPB VPWR Q Q_N
XMP1a p1 D VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN1a n1 D VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP1b X GB p1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN1b X GATE n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP0 GB GATE VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN0 GB GATE VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP2a X GATE p2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN2a X GB n2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP2b p2 Q VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN2b n2 Q VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP3 Q X VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.44 nf=1 m=1
XMN3 Q X VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.9 nf=1 m=1
XMP4 Q_N Q VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMN4 Q_N Q VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
