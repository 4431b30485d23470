# urow333__dlxbp_1

![layout](img/dlxbp_1.svg) ![symbol](img/dlxbp_1.sym.svg)

Size 7.20 x 3.33 um (15 sites of urow333_site), area 23.9760 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| D | input | signal | 3.05 |
| GATE | input | clock | 5.68 |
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
| tt_025C_1v80 | Q | D (combinational) | 2 | 110.3 | 188.7 | 26.39 | 39.98 |
| tt_025C_1v80 | Q | D (combinational) | 10 | 137.2 | 211.5 | 26.92 | 40.72 |
| tt_025C_1v80 | Q | D (combinational) | 40 | 229.9 | 269.4 | 27.91 | 40.60 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 2 | 101.4 | 194.6 | 28.54 | 34.52 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 10 | 128.5 | 217.3 | 29.40 | 35.16 |
| tt_025C_1v80 | Q | GATE (rising_edge) | 40 | 221.5 | 275.2 | 30.36 | 35.54 |
| tt_025C_1v80 | Q_N | D (combinational) | 2 | 231.4 | 135.1 | - | - |
| tt_025C_1v80 | Q_N | D (combinational) | 10 | 310.9 | 199.0 | - | - |
| tt_025C_1v80 | Q_N | D (combinational) | 40 | 574.9 | 425.8 | - | - |
| tt_025C_1v80 | Q_N | GATE (rising_edge) | 2 | 237.2 | 126.4 | - | - |
| tt_025C_1v80 | Q_N | GATE (rising_edge) | 10 | 316.6 | 190.5 | - | - |
| tt_025C_1v80 | Q_N | GATE (rising_edge) | 40 | 580.6 | 417.4 | - | - |
| ss_100C_1v60 | Q | D (combinational) | 2 | 169.2 | 273.0 | 21.58 | 32.56 |
| ss_100C_1v60 | Q | D (combinational) | 10 | 205.9 | 304.9 | 21.94 | 32.91 |
| ss_100C_1v60 | Q | D (combinational) | 40 | 327.2 | 388.2 | 22.30 | 33.04 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 2 | 153.0 | 287.5 | 23.70 | 27.89 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 10 | 189.9 | 319.5 | 24.26 | 28.34 |
| ss_100C_1v60 | Q | GATE (rising_edge) | 40 | 311.4 | 402.6 | 24.95 | 28.93 |
| ss_100C_1v60 | Q_N | D (combinational) | 2 | 332.7 | 211.3 | - | - |
| ss_100C_1v60 | Q_N | D (combinational) | 10 | 441.1 | 304.6 | - | - |
| ss_100C_1v60 | Q_N | D (combinational) | 40 | 800.2 | 631.6 | - | - |
| ss_100C_1v60 | Q_N | GATE (rising_edge) | 2 | 347.3 | 195.4 | - | - |
| ss_100C_1v60 | Q_N | GATE (rising_edge) | 10 | 455.7 | 288.8 | - | - |
| ss_100C_1v60 | Q_N | GATE (rising_edge) | 40 | 814.7 | 616.0 | - | - |
| ff_n40C_1v95 | Q | D (combinational) | 2 | 81.5 | 145.8 | 30.16 | 47.57 |
| ff_n40C_1v95 | Q | D (combinational) | 10 | 104.2 | 163.5 | 30.66 | 47.74 |
| ff_n40C_1v95 | Q | D (combinational) | 40 | 186.0 | 208.2 | 32.19 | 46.84 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 2 | 76.3 | 145.4 | 32.75 | 40.47 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 10 | 99.3 | 163.1 | 33.68 | 40.33 |
| ff_n40C_1v95 | Q | GATE (rising_edge) | 40 | 181.3 | 207.7 | 34.57 | 40.65 |
| ff_n40C_1v95 | Q_N | D (combinational) | 2 | 180.1 | 97.4 | - | - |
| ff_n40C_1v95 | Q_N | D (combinational) | 10 | 246.0 | 147.3 | - | - |
| ff_n40C_1v95 | Q_N | D (combinational) | 40 | 467.7 | 326.2 | - | - |
| ff_n40C_1v95 | Q_N | GATE (rising_edge) | 2 | 179.6 | 92.3 | - | - |
| ff_n40C_1v95 | Q_N | GATE (rising_edge) | 10 | 245.6 | 142.4 | - | - |
| ff_n40C_1v95 | Q_N | GATE (rising_edge) | 40 | 467.2 | 321.5 | - | - |
| tt_100C_1v80 | Q | D (combinational) | 2 | 116.5 | 180.7 | 27.97 | 42.69 |
| tt_100C_1v80 | Q | D (combinational) | 10 | 142.5 | 203.9 | 28.29 | 42.79 |
| tt_100C_1v80 | Q | D (combinational) | 40 | 229.4 | 265.4 | 29.42 | 43.04 |
| tt_100C_1v80 | Q | GATE (rising_edge) | 2 | 105.6 | 189.9 | 29.95 | 37.54 |
| tt_100C_1v80 | Q | GATE (rising_edge) | 10 | 131.9 | 213.0 | 30.45 | 37.38 |
| tt_100C_1v80 | Q | GATE (rising_edge) | 40 | 219.1 | 274.4 | 32.26 | 37.75 |
| tt_100C_1v80 | Q_N | D (combinational) | 2 | 220.7 | 142.8 | - | - |
| tt_100C_1v80 | Q_N | D (combinational) | 10 | 297.6 | 207.8 | - | - |
| tt_100C_1v80 | Q_N | D (combinational) | 40 | 553.0 | 434.8 | - | - |
| tt_100C_1v80 | Q_N | GATE (rising_edge) | 2 | 229.8 | 132.2 | - | - |
| tt_100C_1v80 | Q_N | GATE (rising_edge) | 10 | 306.6 | 197.3 | - | - |
| tt_100C_1v80 | Q_N | GATE (rising_edge) | 40 | 562.0 | 424.5 | - | - |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | D | setup_falling | GATE | 105.2 | 162.1 |
| tt_025C_1v80 | D | hold_falling | GATE | -69.7 | -118.1 |
| tt_025C_1v80 | GATE | min_pulse_width | GATE | 207.3 | - |
| ss_100C_1v60 | D | setup_falling | GATE | 161.5 | 230.8 |
| ss_100C_1v60 | D | hold_falling | GATE | -113.4 | -173.3 |
| ss_100C_1v60 | GATE | min_pulse_width | GATE | 281.2 | - |
| ff_n40C_1v95 | D | setup_falling | GATE | 75.4 | 128.3 |
| ff_n40C_1v95 | D | hold_falling | GATE | -45.9 | -91.1 |
| ff_n40C_1v95 | GATE | min_pulse_width | GATE | 169.6 | - |
| tt_100C_1v80 | D | setup_falling | GATE | 113.7 | 153.2 |
| tt_100C_1v80 | D | hold_falling | GATE | -76.3 | -108.0 |
| tt_100C_1v80 | GATE | min_pulse_width | GATE | 203.0 | - |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.3388 |
| ss_100C_1v60 | 7.0892 |
| ff_n40C_1v95 | 0.4415 |
| tt_100C_1v80 | 50.4552 |

## Devices (schematic netlist)

```
.subckt urow333__dlxbp_1 D GATE VGND VNB VPB VPWR Q Q_N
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
XMP4 Q_N Q VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMN4 Q_N Q VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
