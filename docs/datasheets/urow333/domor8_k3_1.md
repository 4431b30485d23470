# urow333__domor8_k3_1

![layout](img/domor8_k3_1.svg) ![symbol](img/domor8_k3_1.sym.svg)

Size 20.16 x 3.33 um (42 sites of urow333_site), area 67.1328 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A0 | input | signal | 3.30 |
| A1 | input | signal | 3.26 |
| A2 | input | signal | 3.26 |
| A3 | input | signal | 3.26 |
| A4 | input | signal | 3.26 |
| A5 | input | signal | 3.26 |
| A6 | input | signal | 3.26 |
| A7 | input | signal | 3.26 |
| CLK | input | clock | 1.35 |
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
| tt_025C_1v80 | X | CLK (rising_edge) | 2 | 150.6 | - | 59.14 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 10 | 186.5 | - | 58.58 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 40 | 307.6 | - | 63.47 | - |
| tt_025C_1v80 | X | CLK (falling_edge) | 2 | - | 204.7 | - | 79.79 |
| tt_025C_1v80 | X | CLK (falling_edge) | 10 | - | 221.7 | - | 79.54 |
| tt_025C_1v80 | X | CLK (falling_edge) | 40 | - | 262.5 | - | 78.56 |
| tt_025C_1v80 | X | A0 (combinational_rise) | 2 | 194.6 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 10 | 228.8 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 40 | 350.2 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 2 | 194.2 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 10 | 227.7 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 40 | 347.3 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 2 | 194.7 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 10 | 228.8 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 40 | 350.2 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 2 | 194.2 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 10 | 227.7 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 40 | 347.3 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 2 | 194.7 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 10 | 228.8 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 40 | 350.2 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 2 | 194.2 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 10 | 227.7 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 40 | 347.3 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 2 | 194.7 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 10 | 228.8 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 40 | 350.2 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 2 | 194.2 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 10 | 227.7 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 40 | 347.4 | - | - | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 2 | 424.2 | - | 54.51 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 10 | 496.0 | - | 55.56 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 40 | 724.7 | - | 58.63 | - |
| ss_100C_1v60 | X | CLK (falling_edge) | 2 | - | 299.6 | - | 63.13 |
| ss_100C_1v60 | X | CLK (falling_edge) | 10 | - | 322.7 | - | 63.41 |
| ss_100C_1v60 | X | CLK (falling_edge) | 40 | - | 383.4 | - | 63.44 |
| ss_100C_1v60 | X | A0 (combinational_rise) | 2 | 442.0 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 10 | 508.0 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 40 | 737.3 | - | - | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 2 | 70.2 | - | 69.21 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 10 | 93.1 | - | 68.04 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 40 | 170.3 | - | 73.64 | - |
| ff_n40C_1v95 | X | CLK (falling_edge) | 2 | - | 159.4 | - | 94.97 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 10 | - | 170.5 | - | 93.39 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 40 | - | 203.8 | - | 90.01 |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 2 | 118.4 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 10 | 137.6 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 40 | 217.2 | - | - | - |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | A0 | setup_rising | CLK | - | -26.4 |
| tt_025C_1v80 | A0 | hold_rising | CLK | - | 145.7 |
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 211.9 | 191.1 |
| ss_100C_1v60 | A0 | setup_rising | CLK | - | -345.9 |
| ss_100C_1v60 | A0 | hold_rising | CLK | - | 407.5 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 523.0 | 259.6 |
| ff_n40C_1v95 | A0 | setup_rising | CLK | - | 195.4 |
| ff_n40C_1v95 | A0 | hold_rising | CLK | - | 76.0 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 124.1 | 158.6 |

A0's checks stand for all eight inputs (each drives the same PDN device).

## Keeper margins

Measured by `urowlift characterize` in each corner's session under the conditions of `char/domino/bench.py` (docs/domino.md): unity noise gain (UNG) = amplitude of a pulse on A0 (50 ps edges, 200 ps top, 0.2 ns into evaluate, A1..A7 low, 5 fF) at which the peak of X equals it; charge sharing: A0 evaluates in cycle 1, then a VDD/2 50 ps pulse on A0 in cycle 2: droop of the dynamic node and peak of X.

| corner | UNG (V) | dyn droop (mV) | X peak (mV) |
|---|---|---|---|
| tt_025C_1v80 | 1.6902 | 110.93 | 1.34 |
| ss_100C_1v60 | none below VDD | 35.60 | 1.86 |
| ff_n40C_1v95 | 1.5948 | 177.29 | 1.06 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.5553 |
| ss_100C_1v60 | 7.5246 |
| ff_n40C_1v95 | 0.5661 |

## Devices (schematic netlist)

```
.subckt urow333__domor8_k3_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK VGND VNB VPB VPWR X
XMP VPWR CLK dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.875 nf=1 m=1
XMK1 k1 X dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.525 nf=1 m=1
XMK2 k2 VGND k1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.525 nf=1 m=1
XMK3 VPWR VGND k2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.525 nf=1 m=1
XMN0 dyn A0 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN1 dyn A1 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN2 dyn A2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN3 dyn A3 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN4 dyn A4 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN5 dyn A5 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN6 dyn A6 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN7 dyn A7 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMIP VPWR dyn X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=3.19 nf=1 m=1
XMIN X dyn VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMDN1 foot foot VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=19.5 nf=1 m=1
XMDN2 foot X VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
