# urow333__domor8_k3_1

![layout](img/domor8_k3_1.svg) ![symbol](img/domor8_k3_1.sym.svg)

Size 20.16 x 3.33 um (42 sites of urow333_site), area 67.1328 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A0 | input | signal | 2.05 |
| A1 | input | signal | 2.08 |
| A2 | input | signal | 2.08 |
| A3 | input | signal | 2.08 |
| A4 | input | signal | 2.08 |
| A5 | input | signal | 2.08 |
| A6 | input | signal | 2.08 |
| A7 | input | signal | 2.06 |
| CLK | input | clock | 1.55 |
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
| tt_025C_1v80 | X | CLK (rising_edge) | 2 | 66.8 | - | 33.24 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 10 | 115.7 | - | 34.86 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 40 | 282.1 | - | 39.93 | - |
| tt_025C_1v80 | X | CLK (falling_edge) | 2 | - | 160.9 | - | 41.66 |
| tt_025C_1v80 | X | CLK (falling_edge) | 10 | - | 193.1 | - | 40.87 |
| tt_025C_1v80 | X | CLK (falling_edge) | 40 | - | 287.0 | - | 41.83 |
| tt_025C_1v80 | X | A0 (combinational_rise) | 2 | 101.0 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 10 | 143.6 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 40 | 301.9 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 2 | 101.1 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 10 | 143.8 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 40 | 302.1 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 2 | 101.1 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 10 | 143.8 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 40 | 302.1 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 2 | 101.1 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 10 | 143.8 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 40 | 302.1 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 2 | 101.1 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 10 | 143.8 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 40 | 302.1 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 2 | 101.1 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 10 | 143.8 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 40 | 302.1 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 2 | 101.1 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 10 | 143.8 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 40 | 302.1 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 2 | 101.2 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 10 | 143.8 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 40 | 302.2 | - | - | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 2 | 110.1 | - | 24.32 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 10 | 179.7 | - | 25.76 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 40 | 441.4 | - | 30.70 | - |
| ss_100C_1v60 | X | CLK (falling_edge) | 2 | - | 230.4 | - | 34.20 |
| ss_100C_1v60 | X | CLK (falling_edge) | 10 | - | 277.0 | - | 33.42 |
| ss_100C_1v60 | X | CLK (falling_edge) | 40 | - | 417.2 | - | 34.56 |
| ss_100C_1v60 | X | A0 (combinational_rise) | 2 | 145.8 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 10 | 205.1 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 40 | 437.6 | - | - | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 2 | 38.2 | - | 42.86 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 10 | 71.5 | - | 44.79 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 40 | 185.8 | - | 49.44 | - |
| ff_n40C_1v95 | X | CLK (falling_edge) | 2 | - | 126.4 | - | 46.77 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 10 | - | 151.2 | - | 47.05 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 40 | - | 221.2 | - | 48.14 |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 2 | 76.2 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 10 | 108.4 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 40 | 222.4 | - | - | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 2 | 61.0 | - | 36.01 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 10 | 98.4 | - | 37.12 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 40 | 221.5 | - | 41.76 | - |
| tt_100C_1v80 | X | CLK (falling_edge) | 2 | - | 158.7 | - | 42.61 |
| tt_100C_1v80 | X | CLK (falling_edge) | 10 | - | 192.6 | - | 43.16 |
| tt_100C_1v80 | X | CLK (falling_edge) | 40 | - | 295.3 | - | 43.84 |
| tt_100C_1v80 | X | A0 (combinational_rise) | 2 | 96.2 | - | - | - |
| tt_100C_1v80 | X | A0 (combinational_rise) | 10 | 130.1 | - | - | - |
| tt_100C_1v80 | X | A0 (combinational_rise) | 40 | 248.9 | - | - | - |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | A0 | setup_rising | CLK | - | -51.7 |
| tt_025C_1v80 | A0 | hold_rising | CLK | - | 71.7 |
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 136.7 | 134.2 |
| ss_100C_1v60 | A0 | setup_rising | CLK | - | 313.1 |
| ss_100C_1v60 | A0 | hold_rising | CLK | - | 114.5 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 210.9 | 174.0 |
| ff_n40C_1v95 | A0 | setup_rising | CLK | - | 184.6 |
| ff_n40C_1v95 | A0 | hold_rising | CLK | - | 51.0 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 98.3 | 116.5 |
| tt_100C_1v80 | A0 | setup_rising | CLK | - | 225.7 |
| tt_100C_1v80 | A0 | hold_rising | CLK | - | 72.1 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | 117.3 | 132.2 |

A0's checks stand for all eight inputs (each drives the same PDN device).

## Keeper margins

Measured by `urowlift characterize` in each corner's session under the conditions of `char/domino/bench.py` (docs/domino.md): unity noise gain (UNG) = amplitude of a pulse on A0 (50 ps edges, 200 ps top, 0.2 ns into evaluate, A1..A7 low, 5 fF) at which the peak of X equals it; charge sharing: A0 evaluates in cycle 1, then a VDD/2 50 ps pulse on A0 in cycle 2: droop of the dynamic node and peak of X.

| corner | UNG (V) | dyn droop (mV) | X peak (mV) |
|---|---|---|---|
| tt_025C_1v80 | 1.3836 | 227.85 | 3.92 |
| ss_100C_1v60 | 1.3228 | 76.99 | 4.99 |
| ff_n40C_1v95 | 1.3900 | 393.53 | 3.06 |
| tt_100C_1v80 | 1.3350 | 235.80 | 4.84 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.1851 |
| ss_100C_1v60 | 5.9882 |
| ff_n40C_1v95 | 0.4134 |
| tt_100C_1v80 | 43.7024 |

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
