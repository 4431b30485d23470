# urow333__domor8_cdf_2

![layout](img/domor8_cdf_2.svg) ![symbol](img/domor8_cdf_2.sym.svg)

Size 24.96 x 3.33 um (52 sites of urow333_site), area 83.1168 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A0 | input | signal | 7.39 |
| A1 | input | signal | 7.49 |
| A2 | input | signal | 7.49 |
| A3 | input | signal | 7.49 |
| A4 | input | signal | 7.49 |
| A5 | input | signal | 7.49 |
| A6 | input | signal | 7.49 |
| A7 | input | signal | 7.47 |
| CLK | input | clock | 16.32 |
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
| tt_025C_1v80 | X | CLK (rising_edge) | 2 | 39.5 | - | 44.81 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 10 | 47.5 | - | 45.63 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 40 | 71.8 | - | 48.36 | - |
| tt_025C_1v80 | X | CLK (falling_edge) | 2 | - | 346.5 | - | 110.71 |
| tt_025C_1v80 | X | CLK (falling_edge) | 10 | - | 388.3 | - | 110.42 |
| tt_025C_1v80 | X | CLK (falling_edge) | 40 | - | 505.7 | - | 110.34 |
| tt_025C_1v80 | X | A0 (combinational_rise) | 2 | 49.8 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 10 | 57.8 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 40 | 82.1 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 2 | 49.8 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 10 | 57.8 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 40 | 82.1 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 2 | 49.8 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 10 | 57.8 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 40 | 82.1 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 2 | 49.8 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 10 | 57.8 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 40 | 82.1 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 2 | 49.8 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 10 | 57.8 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 40 | 82.1 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 2 | 49.8 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 10 | 57.8 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 40 | 82.1 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 2 | 49.8 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 10 | 57.8 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 40 | 82.1 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 2 | 49.8 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 10 | 57.8 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 40 | 82.1 | - | - | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 2 | 60.9 | - | 33.38 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 10 | 71.9 | - | 34.01 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 40 | 104.6 | - | 36.06 | - |
| ss_100C_1v60 | X | CLK (falling_edge) | 2 | - | 510.5 | - | 92.30 |
| ss_100C_1v60 | X | CLK (falling_edge) | 10 | - | 570.4 | - | 91.29 |
| ss_100C_1v60 | X | CLK (falling_edge) | 40 | - | 741.1 | - | 90.77 |
| ss_100C_1v60 | X | A0 (combinational_rise) | 2 | 71.3 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 10 | 82.4 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 40 | 115.0 | - | - | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 2 | 27.5 | - | 56.44 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 10 | 34.1 | - | 57.61 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 40 | 55.1 | - | 61.42 | - |
| ff_n40C_1v95 | X | CLK (falling_edge) | 2 | - | 268.5 | - | 126.04 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 10 | - | 300.2 | - | 125.12 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 40 | - | 389.7 | - | 123.45 |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 2 | 37.3 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 10 | 44.0 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 40 | 65.1 | - | - | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 2 | 39.7 | - | 47.09 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 10 | 48.0 | - | 47.23 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 40 | 72.2 | - | 50.21 | - |
| tt_100C_1v80 | X | CLK (falling_edge) | 2 | - | 349.3 | - | 119.17 |
| tt_100C_1v80 | X | CLK (falling_edge) | 10 | - | 389.3 | - | 116.73 |
| tt_100C_1v80 | X | CLK (falling_edge) | 40 | - | 510.2 | - | 114.18 |
| tt_100C_1v80 | X | A0 (combinational_rise) | 2 | 50.3 | - | - | - |
| tt_100C_1v80 | X | A0 (combinational_rise) | 10 | 58.6 | - | - | - |
| tt_100C_1v80 | X | A0 (combinational_rise) | 40 | 82.6 | - | - | - |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | A0 | setup_rising | CLK | - | -29.9 |
| tt_025C_1v80 | A0 | hold_rising | CLK | - | 51.5 |
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 69.2 | 531.7 |
| ss_100C_1v60 | A0 | setup_rising | CLK | - | -51.2 |
| ss_100C_1v60 | A0 | hold_rising | CLK | - | 71.2 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 82.1 | 777.6 |
| ff_n40C_1v95 | A0 | setup_rising | CLK | - | -16.4 |
| ff_n40C_1v95 | A0 | hold_rising | CLK | - | 40.7 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 63.3 | 414.9 |
| tt_100C_1v80 | A0 | setup_rising | CLK | - | -28.5 |
| tt_100C_1v80 | A0 | hold_rising | CLK | - | 52.4 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | 69.1 | 543.3 |

A0's checks stand for all eight inputs (each drives the same kind of PDN device).

## Keeper margins

Measured by `urowlift characterize` in each corner's session under the conditions of `char/domino/bench.py` (docs/domino.md): unity noise gain (UNG) = amplitude of a pulse on A0 (50 ps edges, 200 ps top, 0.2 ns into evaluate, A1..A7 low, 5 fF) at which the peak of X equals it; charge sharing: A0 evaluates in cycle 1, then a VDD/2 50 ps pulse on A0 in cycle 2: droop of the dynamic node and peak of X.

| corner | UNG (V) | dyn droop (mV) | X peak (mV) |
|---|---|---|---|
| tt_025C_1v80 | 0.8211 | 510.35 | 18.64 |
| ss_100C_1v60 | 0.8747 | 155.58 | 24.60 |
| ff_n40C_1v95 | 0.7682 | 979.93 | 418.51 |
| tt_100C_1v80 | 0.8042 | 499.87 | 36.46 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 2.0900 |
| ss_100C_1v60 | 10.3191 |
| ff_n40C_1v95 | 0.6979 |
| tt_100C_1v80 | 81.6899 |

## Devices (schematic netlist)

```
.subckt urow333__domor8_cdf_2 A0 A1 A2 A3 A4 A5 A6 A7 CLK VGND VNB VPB VPWR X
XMP VPWR CLK dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.875 nf=1 m=1
XMK1 VPWR X dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.525 nf=1 m=1
XMN0 dyn A0 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.9 nf=1 m=1
XMN1 dyn A1 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.9 nf=1 m=1
XMN2 dyn A2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.9 nf=1 m=1
XMN3 dyn A3 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.9 nf=1 m=1
XMN4 dyn A4 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.9 nf=1 m=1
XMN5 dyn A5 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.9 nf=1 m=1
XMN6 dyn A6 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.9 nf=1 m=1
XMN7 dyn A7 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.9 nf=1 m=1
XMF foot CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8.775 nf=1 m=1
XMIP VPWR dyn X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=7.5 nf=1 m=1
XMIN X dyn VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
