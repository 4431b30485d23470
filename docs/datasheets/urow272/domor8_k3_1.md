# urow272__domor8_k3_1

![layout](img/domor8_k3_1.svg) ![symbol](img/domor8_k3_1.sym.svg)

Size 19.32 x 2.72 um (42 sites of urow272_site), area 52.5504 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A0 | input | signal | 1.43 |
| A1 | input | signal | 1.48 |
| A2 | input | signal | 1.48 |
| A3 | input | signal | 1.48 |
| A4 | input | signal | 1.48 |
| A5 | input | signal | 1.48 |
| A6 | input | signal | 1.48 |
| A7 | input | signal | 1.46 |
| CLK | input | clock | 1.30 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| X | output | signal |  |

## Function

A domino OR8. CLK low: precharge, X = 0. CLK high: evaluate, X = A0 | ... | A7; once X has risen it stays high until CLK falls. **The inputs must be low during precharge and stable (or only rising) before CLK rises**; the setup and hold on CLK below say by how much. The Liberty gives X no function (the tools time it from the arcs).

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded); `-` where the arc has no such edge.

| corner | output | arc | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | X | CLK (rising_edge) | 2 | 88.1 | - | 26.56 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 10 | 152.4 | - | 28.18 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 40 | 367.4 | - | 33.23 | - |
| tt_025C_1v80 | X | CLK (falling_edge) | 2 | - | 167.9 | - | 31.73 |
| tt_025C_1v80 | X | CLK (falling_edge) | 10 | - | 213.0 | - | 32.40 |
| tt_025C_1v80 | X | CLK (falling_edge) | 40 | - | 351.8 | - | 33.24 |
| tt_025C_1v80 | X | A0 (combinational_rise) | 2 | 115.5 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 10 | 172.5 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 40 | 380.5 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 2 | 115.6 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 10 | 172.6 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 40 | 380.7 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 2 | 115.6 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 10 | 172.6 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 40 | 380.7 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 2 | 115.6 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 10 | 172.6 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 40 | 380.7 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 2 | 115.6 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 10 | 172.6 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 40 | 380.7 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 2 | 115.6 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 10 | 172.6 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 40 | 380.7 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 2 | 115.6 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 10 | 172.6 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 40 | 380.7 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 2 | 115.7 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 10 | 172.8 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 40 | 380.9 | - | - | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 2 | 147.2 | - | 19.38 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 10 | 247.3 | - | 20.86 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 40 | 620.3 | - | 25.33 | - |
| ss_100C_1v60 | X | CLK (falling_edge) | 2 | - | 247.5 | - | 25.29 |
| ss_100C_1v60 | X | CLK (falling_edge) | 10 | - | 317.0 | - | 25.83 |
| ss_100C_1v60 | X | CLK (falling_edge) | 40 | - | 538.3 | - | 26.85 |
| ss_100C_1v60 | X | A0 (combinational_rise) | 2 | 174.3 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 10 | 258.2 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 40 | 593.8 | - | - | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 2 | 50.3 | - | 34.30 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 10 | 90.9 | - | 35.62 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 40 | 229.4 | - | 40.72 | - |
| ff_n40C_1v95 | X | CLK (falling_edge) | 2 | - | 125.1 | - | 35.91 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 10 | - | 158.1 | - | 35.61 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 40 | - | 257.2 | - | 37.06 |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 2 | 83.5 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 10 | 123.4 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 40 | 261.9 | - | - | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 2 | 79.8 | - | 28.59 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 10 | 128.7 | - | 29.82 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 40 | 286.2 | - | 34.19 | - |
| tt_100C_1v80 | X | CLK (falling_edge) | 2 | - | 166.2 | - | 32.73 |
| tt_100C_1v80 | X | CLK (falling_edge) | 10 | - | 214.2 | - | 31.99 |
| tt_100C_1v80 | X | CLK (falling_edge) | 40 | - | 366.7 | - | 33.47 |
| tt_100C_1v80 | X | A0 (combinational_rise) | 2 | 109.4 | - | - | - |
| tt_100C_1v80 | X | A0 (combinational_rise) | 10 | 154.3 | - | - | - |
| tt_100C_1v80 | X | A0 (combinational_rise) | 40 | 307.7 | - | - | - |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | A0 | setup_rising | CLK | - | 253.6 |
| tt_025C_1v80 | A0 | hold_rising | CLK | - | 96.1 |
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 183.1 | 296.8 |
| ss_100C_1v60 | A0 | setup_rising | CLK | - | 369.0 |
| ss_100C_1v60 | A0 | hold_rising | CLK | - | 162.9 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 296.1 | 434.6 |
| ff_n40C_1v95 | A0 | setup_rising | CLK | - | 194.5 |
| ff_n40C_1v95 | A0 | hold_rising | CLK | - | 65.1 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 116.0 | 226.6 |
| tt_100C_1v80 | A0 | setup_rising | CLK | - | -58.2 |
| tt_100C_1v80 | A0 | hold_rising | CLK | - | 94.7 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | 158.2 | 308.2 |

A0's checks stand for all eight inputs (each drives the same kind of PDN device).

## Keeper margins

Measured by `urowlift characterize` in each corner's session under the conditions of `char/domino/bench.py` (docs/domino.md): unity noise gain (UNG) = amplitude of a pulse on A0 (50 ps edges, 200 ps top, 0.2 ns into evaluate, A1..A7 low, 5 fF) at which the peak of X equals it; charge sharing: A0 evaluates in cycle 1, then a VDD/2 50 ps pulse on A0 in cycle 2: droop of the dynamic node and peak of X.

| corner | UNG (V) | dyn droop (mV) | X peak (mV) |
|---|---|---|---|
| tt_025C_1v80 | 1.4368 | 188.21 | 4.91 |
| ss_100C_1v60 | 1.3914 | 53.45 | 6.15 |
| ff_n40C_1v95 | 1.4348 | 342.39 | 3.91 |
| tt_100C_1v80 | 1.3877 | 193.57 | 6.00 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.8819 |
| ss_100C_1v60 | 4.5049 |
| ff_n40C_1v95 | 0.3308 |
| tt_100C_1v80 | 31.2070 |

## Devices (schematic netlist)

```
.subckt urow272__domor8_k3_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK VGND VNB VPB VPWR X
XMP VPWR CLK dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.7 nf=1 m=1
XMK1 k1 X dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMK2 k2 VGND k1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMK3 VPWR VGND k2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN0 dyn A0 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN1 dyn A1 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN2 dyn A2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN3 dyn A3 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN4 dyn A4 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN5 dyn A5 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN6 dyn A6 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN7 dyn A7 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMIP VPWR dyn X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.55 nf=1 m=1
XMIN X dyn VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMDN1 foot foot VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=13 nf=1 m=1
XMDN2 foot X VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
