# urow272__domor8_cdf_2

![layout](img/domor8_cdf_2.svg) ![symbol](img/domor8_cdf_2.sym.svg)

Size 25.30 x 2.72 um (55 sites of urow272_site), area 68.8160 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A0 | input | signal | 4.74 |
| A1 | input | signal | 4.76 |
| A2 | input | signal | 4.76 |
| A3 | input | signal | 4.76 |
| A4 | input | signal | 4.76 |
| A5 | input | signal | 4.76 |
| A6 | input | signal | 4.76 |
| A7 | input | signal | 4.76 |
| CLK | input | clock | 12.64 |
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
| tt_025C_1v80 | X | CLK (rising_edge) | 2 | 44.1 | - | 35.38 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 10 | 54.3 | - | 36.48 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 40 | 84.7 | - | 38.59 | - |
| tt_025C_1v80 | X | CLK (falling_edge) | 2 | - | 350.5 | - | 84.29 |
| tt_025C_1v80 | X | CLK (falling_edge) | 10 | - | 406.6 | - | 83.51 |
| tt_025C_1v80 | X | CLK (falling_edge) | 40 | - | 567.4 | - | 84.13 |
| tt_025C_1v80 | X | A0 (combinational_rise) | 2 | 55.1 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 10 | 65.2 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 40 | 95.6 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 2 | 55.1 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 10 | 65.2 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 40 | 95.7 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 2 | 55.1 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 10 | 65.2 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 40 | 95.7 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 2 | 55.1 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 10 | 65.2 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 40 | 95.7 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 2 | 55.1 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 10 | 65.2 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 40 | 95.7 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 2 | 55.1 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 10 | 65.2 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 40 | 95.7 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 2 | 55.1 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 10 | 65.2 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 40 | 95.7 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 2 | 55.1 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 10 | 65.2 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 40 | 95.7 | - | - | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 2 | 69.7 | - | 26.55 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 10 | 84.0 | - | 27.47 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 40 | 125.3 | - | 28.90 | - |
| ss_100C_1v60 | X | CLK (falling_edge) | 2 | - | 531.6 | - | 69.47 |
| ss_100C_1v60 | X | CLK (falling_edge) | 10 | - | 616.0 | - | 68.77 |
| ss_100C_1v60 | X | CLK (falling_edge) | 40 | - | 864.8 | - | 69.68 |
| ss_100C_1v60 | X | A0 (combinational_rise) | 2 | 81.0 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 10 | 95.3 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 40 | 136.4 | - | - | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 2 | 30.6 | - | 44.96 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 10 | 39.0 | - | 46.41 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 40 | 65.7 | - | 49.74 | - |
| ff_n40C_1v95 | X | CLK (falling_edge) | 2 | - | 253.4 | - | 91.69 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 10 | - | 294.9 | - | 94.27 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 40 | - | 412.0 | - | 94.55 |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 2 | 41.2 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 10 | 49.7 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 40 | 76.4 | - | - | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 2 | 44.4 | - | 36.50 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 10 | 54.9 | - | 37.89 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 40 | 84.9 | - | 40.33 | - |
| tt_100C_1v80 | X | CLK (falling_edge) | 2 | - | 352.6 | - | 88.19 |
| tt_100C_1v80 | X | CLK (falling_edge) | 10 | - | 408.1 | - | 87.70 |
| tt_100C_1v80 | X | CLK (falling_edge) | 40 | - | 577.6 | - | 87.59 |
| tt_100C_1v80 | X | A0 (combinational_rise) | 2 | 55.6 | - | - | - |
| tt_100C_1v80 | X | A0 (combinational_rise) | 10 | 66.0 | - | - | - |
| tt_100C_1v80 | X | A0 (combinational_rise) | 40 | 95.9 | - | - | - |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | A0 | setup_rising | CLK | - | -33.7 |
| tt_025C_1v80 | A0 | hold_rising | CLK | - | 56.7 |
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 74.2 | 592.2 |
| ss_100C_1v60 | A0 | setup_rising | CLK | - | -58.2 |
| ss_100C_1v60 | A0 | hold_rising | CLK | - | 81.3 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 91.6 | 909.0 |
| ff_n40C_1v95 | A0 | setup_rising | CLK | - | -18.9 |
| ff_n40C_1v95 | A0 | hold_rising | CLK | - | 43.7 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 65.7 | 435.4 |
| tt_100C_1v80 | A0 | setup_rising | CLK | - | -32.1 |
| tt_100C_1v80 | A0 | hold_rising | CLK | - | 57.9 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | 74.4 | 612.2 |

A0's checks stand for all eight inputs (each drives the same kind of PDN device).

## Keeper margins

Measured by `urowlift characterize` in each corner's session under the conditions of `char/domino/bench.py` (docs/domino.md): unity noise gain (UNG) = amplitude of a pulse on A0 (50 ps edges, 200 ps top, 0.2 ns into evaluate, A1..A7 low, 5 fF) at which the peak of X equals it; charge sharing: A0 evaluates in cycle 1, then a VDD/2 50 ps pulse on A0 in cycle 2: droop of the dynamic node and peak of X.

| corner | UNG (V) | dyn droop (mV) | X peak (mV) |
|---|---|---|---|
| tt_025C_1v80 | 0.8650 | 432.65 | 26.10 |
| ss_100C_1v60 | 0.9230 | 115.80 | 34.44 |
| ff_n40C_1v95 | 0.8070 | 854.43 | 153.40 |
| tt_100C_1v80 | 0.8202 | 421.95 | 30.09 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.8206 |
| ss_100C_1v60 | 9.5925 |
| ff_n40C_1v95 | 0.5604 |
| tt_100C_1v80 | 69.0139 |

## Devices (schematic netlist)

```
.subckt urow272__domor8_cdf_2 A0 A1 A2 A3 A4 A5 A6 A7 CLK VGND VNB VPB VPWR X
XMP VPWR CLK dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.7 nf=1 m=1
XMK1 VPWR X dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN0 dyn A0 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.6 nf=1 m=1
XMN1 dyn A1 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.6 nf=1 m=1
XMN2 dyn A2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.6 nf=1 m=1
XMN3 dyn A3 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.6 nf=1 m=1
XMN4 dyn A4 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.6 nf=1 m=1
XMN5 dyn A5 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.6 nf=1 m=1
XMN6 dyn A6 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.6 nf=1 m=1
XMN7 dyn A7 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.6 nf=1 m=1
XMF foot CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.85 nf=1 m=1
XMIP VPWR dyn X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 m=1
XMIN X dyn VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
