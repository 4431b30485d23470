# urow272__domor8_k3_1

![layout](img/domor8_k3_1.svg) ![symbol](img/domor8_k3_1.sym.svg)

Size 19.32 x 2.72 um (42 sites of urow272_site), area 52.5504 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A0 | input | signal | 2.21 |
| A1 | input | signal | 2.23 |
| A2 | input | signal | 2.23 |
| A3 | input | signal | 2.23 |
| A4 | input | signal | 2.23 |
| A5 | input | signal | 2.23 |
| A6 | input | signal | 2.23 |
| A7 | input | signal | 2.22 |
| CLK | input | clock | 1.12 |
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
| tt_025C_1v80 | X | CLK (rising_edge) | 2 | 163.5 | - | 45.73 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 10 | 210.4 | - | 45.27 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 40 | 366.1 | - | 49.56 | - |
| tt_025C_1v80 | X | CLK (falling_edge) | 2 | - | 194.3 | - | 55.79 |
| tt_025C_1v80 | X | CLK (falling_edge) | 10 | - | 215.8 | - | 55.71 |
| tt_025C_1v80 | X | CLK (falling_edge) | 40 | - | 271.4 | - | 55.68 |
| tt_025C_1v80 | X | A0 (combinational_rise) | 2 | 203.5 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 10 | 248.6 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 40 | 405.0 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 2 | 205.5 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 10 | 248.8 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 40 | 401.7 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 2 | 203.6 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 10 | 248.7 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 40 | 405.0 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 2 | 205.5 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 10 | 248.8 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 40 | 401.8 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 2 | 203.6 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 10 | 248.7 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 40 | 405.0 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 2 | 205.5 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 10 | 248.8 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 40 | 401.8 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 2 | 203.6 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 10 | 248.7 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 40 | 405.0 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 2 | 205.6 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 10 | 248.9 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 40 | 401.8 | - | - | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 2 | 516.4 | - | 44.78 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 10 | 616.6 | - | 45.53 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 40 | 925.0 | - | 48.90 | - |
| ss_100C_1v60 | X | CLK (falling_edge) | 2 | - | 291.0 | - | 43.96 |
| ss_100C_1v60 | X | CLK (falling_edge) | 10 | - | 323.1 | - | 44.26 |
| ss_100C_1v60 | X | CLK (falling_edge) | 40 | - | 405.8 | - | 44.65 |
| ss_100C_1v60 | X | A0 (combinational_rise) | 2 | 512.6 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 10 | 604.3 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 40 | 914.1 | - | - | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 2 | 74.9 | - | 52.96 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 10 | 104.5 | - | 54.24 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 40 | 203.8 | - | 57.38 | - |
| ff_n40C_1v95 | X | CLK (falling_edge) | 2 | - | 142.3 | - | 64.86 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 10 | - | 158.7 | - | 64.27 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 40 | - | 200.0 | - | 63.30 |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 2 | 120.9 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 10 | 147.5 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 40 | 248.9 | - | - | - |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | A0 | setup_rising | CLK | - | -58.5 |
| tt_025C_1v80 | A0 | hold_rising | CLK | - | 161.1 |
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 242.3 | 180.8 |
| ss_100C_1v60 | A0 | setup_rising | CLK | - | -498.7 |
| ss_100C_1v60 | A0 | hold_rising | CLK | - | 511.1 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 647.4 | 249.2 |
| ff_n40C_1v95 | A0 | setup_rising | CLK | - | 44.1 |
| ff_n40C_1v95 | A0 | hold_rising | CLK | - | 82.3 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 135.8 | 143.4 |

A0's checks stand for all eight inputs (each drives the same PDN device).

## Keeper margins

Measured by `urowlift characterize` in each corner's session under the conditions of `char/domino/bench.py` (docs/domino.md): unity noise gain (UNG) = amplitude of a pulse on A0 (50 ps edges, 200 ps top, 0.2 ns into evaluate, A1..A7 low, 5 fF) at which the peak of X equals it; charge sharing: A0 evaluates in cycle 1, then a VDD/2 50 ps pulse on A0 in cycle 2: droop of the dynamic node and peak of X.

| corner | UNG (V) | dyn droop (mV) | X peak (mV) |
|---|---|---|---|
| tt_025C_1v80 | 1.6992 | 91.91 | 1.72 |
| ss_100C_1v60 | none below VDD | 22.30 | 2.47 |
| ff_n40C_1v95 | 1.5965 | 156.76 | 1.29 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.3627 |
| ss_100C_1v60 | 6.8213 |
| ff_n40C_1v95 | 0.4978 |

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
