# urow272__dlxbp_1

![layout](img/dlxbp_1.svg) ![symbol](img/dlxbp_1.sym.svg)

Size 7.36 x 2.72 um (16 sites of urow272_site), area 20.0192 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| D | input | signal | 2.29 |
| GATE | input | clock | 4.40 |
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
| tt_025C_1v80 | Q | D (combinational) | 2 | 121.3 | 185.6 | 19.57 | 29.15 |
| tt_025C_1v80 | Q | D (combinational) | 10 | 155.0 | 216.0 | 19.76 | 29.71 |
| tt_025C_1v80 | Q | D (combinational) | 40 | 269.1 | 294.2 | 20.49 | 29.72 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 2 | 111.0 | 197.0 | 21.39 | 25.21 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 10 | 144.9 | 227.3 | 20.32 | 24.01 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 40 | 259.2 | 305.4 | 22.60 | 25.97 |
| tt_025C_1v80 | Q_N | D (combinational) | 2 | 231.6 | 152.3 | - | - |
| tt_025C_1v80 | Q_N | D (combinational) | 10 | 333.8 | 239.1 | - | - |
| tt_025C_1v80 | Q_N | D (combinational) | 40 | 674.8 | 547.8 | - | - |
| tt_025C_1v80 | Q_N | GATE (rising_edge) | 2 | 242.9 | 142.1 | - | - |
| tt_025C_1v80 | Q_N | GATE (rising_edge) | 10 | 345.1 | 229.1 | - | - |
| tt_025C_1v80 | Q_N | GATE (rising_edge) | 40 | 686.1 | 537.7 | - | - |
| ss_100C_1v60 | Q | D (combinational) | 2 | 195.5 | 273.9 | 15.92 | 23.77 |
| ss_100C_1v60 | Q | D (combinational) | 10 | 243.5 | 318.8 | 16.30 | 23.40 |
| ss_100C_1v60 | Q | D (combinational) | 40 | 396.9 | 437.8 | 16.75 | 24.31 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 2 | 175.6 | 297.7 | 17.40 | 20.02 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 10 | 223.7 | 342.6 | 17.75 | 20.16 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 40 | 377.2 | 461.5 | 18.39 | 20.92 |
| ss_100C_1v60 | Q_N | D (combinational) | 2 | 340.2 | 249.3 | - | - |
| ss_100C_1v60 | Q_N | D (combinational) | 10 | 485.2 | 381.3 | - | - |
| ss_100C_1v60 | Q_N | D (combinational) | 40 | 969.7 | 845.2 | - | - |
| ss_100C_1v60 | Q_N | GATE (rising_edge) | 2 | 364.1 | 229.6 | - | - |
| ss_100C_1v60 | Q_N | GATE (rising_edge) | 10 | 509.0 | 361.7 | - | - |
| ss_100C_1v60 | Q_N | GATE (rising_edge) | 40 | 993.5 | 825.3 | - | - |
| ff_n40C_1v95 | Q | D (combinational) | 2 | 84.9 | 136.9 | 22.43 | 35.14 |
| ff_n40C_1v95 | Q | D (combinational) | 10 | 111.0 | 159.6 | 22.58 | 35.16 |
| ff_n40C_1v95 | Q | D (combinational) | 40 | 202.4 | 217.1 | 23.72 | 34.99 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 2 | 79.3 | 141.6 | 22.65 | 27.52 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 10 | 105.6 | 164.3 | 24.50 | 28.81 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 40 | 197.2 | 221.7 | 25.42 | 29.66 |
| ff_n40C_1v95 | Q_N | D (combinational) | 2 | 171.2 | 105.1 | - | - |
| ff_n40C_1v95 | Q_N | D (combinational) | 10 | 249.9 | 168.8 | - | - |
| ff_n40C_1v95 | Q_N | D (combinational) | 40 | 512.8 | 397.3 | - | - |
| ff_n40C_1v95 | Q_N | GATE (rising_edge) | 2 | 175.8 | 99.6 | - | - |
| ff_n40C_1v95 | Q_N | GATE (rising_edge) | 10 | 254.5 | 163.3 | - | - |
| ff_n40C_1v95 | Q_N | GATE (rising_edge) | 40 | 517.4 | 391.9 | - | - |
| tt_100C_1v80 | Q | D (combinational) | 2 | 127.9 | 178.2 | 20.74 | 31.25 |
| tt_100C_1v80 | Q | D (combinational) | 10 | 160.8 | 209.5 | 21.07 | 31.75 |
| tt_100C_1v80 | Q | D (combinational) | 40 | 267.7 | 293.3 | 21.54 | 32.03 |
| tt_100C_1v80 | Q | GATE (rising_edge) | 2 | 115.3 | 193.1 | 20.53 | 25.19 |
| tt_100C_1v80 | Q | GATE (rising_edge) | 10 | 148.4 | 224.3 | 22.82 | 26.72 |
| tt_100C_1v80 | Q | GATE (rising_edge) | 40 | 255.5 | 308.1 | 23.73 | 27.41 |
| tt_100C_1v80 | Q_N | D (combinational) | 2 | 221.2 | 161.0 | - | - |
| tt_100C_1v80 | Q_N | D (combinational) | 10 | 320.4 | 249.6 | - | - |
| tt_100C_1v80 | Q_N | D (combinational) | 40 | 651.8 | 560.4 | - | - |
| tt_100C_1v80 | Q_N | GATE (rising_edge) | 2 | 236.1 | 148.6 | - | - |
| tt_100C_1v80 | Q_N | GATE (rising_edge) | 10 | 335.2 | 237.3 | - | - |
| tt_100C_1v80 | Q_N | GATE (rising_edge) | 40 | 666.7 | 548.1 | - | - |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | D | setup_falling | GATE | 121.4 | 159.7 |
| tt_025C_1v80 | D | hold_falling | GATE | -81.5 | -114.5 |
| tt_025C_1v80 | GATE | min_pulse_width | GATE | 209.8 | - |
| ss_100C_1v60 | D | setup_falling | GATE | 194.8 | 231.4 |
| ss_100C_1v60 | D | hold_falling | GATE | -138.6 | -171.3 |
| ss_100C_1v60 | GATE | min_pulse_width | GATE | 291.7 | - |
| ff_n40C_1v95 | D | setup_falling | GATE | 84.5 | 121.4 |
| ff_n40C_1v95 | D | hold_falling | GATE | -52.8 | -84.5 |
| ff_n40C_1v95 | GATE | min_pulse_width | GATE | 166.7 | - |
| tt_100C_1v80 | D | setup_falling | GATE | 130.7 | 151.9 |
| tt_100C_1v80 | D | hold_falling | GATE | -88.5 | -105.1 |
| tt_100C_1v80 | GATE | min_pulse_width | GATE | 206.5 | - |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.9177 |
| ss_100C_1v60 | 5.2862 |
| ff_n40C_1v95 | 0.3323 |
| tt_100C_1v80 | 34.0807 |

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
