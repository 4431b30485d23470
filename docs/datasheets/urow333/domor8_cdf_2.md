# urow333__domor8_cdf_2

![layout](img/domor8_cdf_2.svg) ![symbol](img/domor8_cdf_2.sym.svg)

Size 26.88 x 3.33 um (56 sites of urow333_site), area 89.5104 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A0 | input | signal | 7.77 |
| A1 | input | signal | 7.71 |
| A2 | input | signal | 7.71 |
| A3 | input | signal | 7.71 |
| A4 | input | signal | 7.71 |
| A5 | input | signal | 7.71 |
| A6 | input | signal | 7.71 |
| A7 | input | signal | 7.70 |
| CLK | input | clock | 17.79 |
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
| tt_025C_1v80 | X | CLK (rising_edge) | 2 | 40.6 | - | 45.25 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 10 | 48.5 | - | 46.40 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 40 | 72.8 | - | 48.92 | - |
| tt_025C_1v80 | X | CLK (falling_edge) | 2 | - | 354.4 | - | 114.00 |
| tt_025C_1v80 | X | CLK (falling_edge) | 10 | - | 395.5 | - | 113.72 |
| tt_025C_1v80 | X | CLK (falling_edge) | 40 | - | 512.5 | - | 114.05 |
| tt_025C_1v80 | X | A0 (combinational_rise) | 2 | 50.9 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 10 | 58.8 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 40 | 83.0 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 2 | 50.9 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 10 | 58.8 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 40 | 83.0 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 2 | 50.9 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 10 | 58.8 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 40 | 83.0 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 2 | 50.9 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 10 | 58.8 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 40 | 83.0 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 2 | 50.9 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 10 | 58.8 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 40 | 83.0 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 2 | 50.9 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 10 | 58.8 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 40 | 83.0 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 2 | 50.9 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 10 | 58.8 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 40 | 83.0 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 2 | 50.9 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 10 | 58.8 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 40 | 83.0 | - | - | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 2 | 62.8 | - | 34.05 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 10 | 73.6 | - | 34.79 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 40 | 106.2 | - | 36.74 | - |
| ss_100C_1v60 | X | CLK (falling_edge) | 2 | - | 523.6 | - | 94.47 |
| ss_100C_1v60 | X | CLK (falling_edge) | 10 | - | 582.5 | - | 93.81 |
| ss_100C_1v60 | X | CLK (falling_edge) | 40 | - | 752.6 | - | 94.29 |
| ss_100C_1v60 | X | A0 (combinational_rise) | 2 | 73.2 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 10 | 84.1 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 40 | 116.5 | - | - | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 2 | 28.3 | - | 56.79 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 10 | 34.8 | - | 57.88 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 40 | 55.8 | - | 61.71 | - |
| ff_n40C_1v95 | X | CLK (falling_edge) | 2 | - | 273.5 | - | 129.90 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 10 | - | 304.9 | - | 127.79 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 40 | - | 394.2 | - | 126.43 |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 2 | 38.0 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 10 | 44.7 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 40 | 65.8 | - | - | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 2 | 40.9 | - | 47.53 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 10 | 49.1 | - | 48.08 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 40 | 73.2 | - | 50.91 | - |
| tt_100C_1v80 | X | CLK (falling_edge) | 2 | - | 357.0 | - | 121.31 |
| tt_100C_1v80 | X | CLK (falling_edge) | 10 | - | 396.6 | - | 118.07 |
| tt_100C_1v80 | X | CLK (falling_edge) | 40 | - | 517.2 | - | 118.12 |
| tt_100C_1v80 | X | A0 (combinational_rise) | 2 | 51.5 | - | - | - |
| tt_100C_1v80 | X | A0 (combinational_rise) | 10 | 59.6 | - | - | - |
| tt_100C_1v80 | X | A0 (combinational_rise) | 40 | 83.6 | - | - | - |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | A0 | setup_rising | CLK | - | -30.3 |
| tt_025C_1v80 | A0 | hold_rising | CLK | - | 52.1 |
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 69.9 | 297.0 |
| ss_100C_1v60 | A0 | setup_rising | CLK | - | -51.8 |
| ss_100C_1v60 | A0 | hold_rising | CLK | - | 72.2 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 83.2 | 425.9 |
| ff_n40C_1v95 | A0 | setup_rising | CLK | - | -16.7 |
| ff_n40C_1v95 | A0 | hold_rising | CLK | - | 41.0 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 63.3 | 242.4 |
| tt_100C_1v80 | A0 | setup_rising | CLK | - | -28.9 |
| tt_100C_1v80 | A0 | hold_rising | CLK | - | 53.0 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | 69.8 | 300.2 |

A0's checks stand for all eight inputs (each drives the same PDN device).

## Keeper margins

Measured by `urowlift characterize` in each corner's session under the conditions of `char/domino/bench.py` (docs/domino.md): unity noise gain (UNG) = amplitude of a pulse on A0 (50 ps edges, 200 ps top, 0.2 ns into evaluate, A1..A7 low, 5 fF) at which the peak of X equals it; charge sharing: A0 evaluates in cycle 1, then a VDD/2 50 ps pulse on A0 in cycle 2: droop of the dynamic node and peak of X.

| corner | UNG (V) | dyn droop (mV) | X peak (mV) |
|---|---|---|---|
| tt_025C_1v80 | 0.8213 | 504.85 | 20.28 |
| ss_100C_1v60 | 0.8751 | 150.40 | 26.42 |
| ff_n40C_1v95 | 0.7683 | 971.89 | 386.40 |
| tt_100C_1v80 | 0.8075 | 494.43 | 33.90 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 2.0754 |
| ss_100C_1v60 | 10.3112 |
| ff_n40C_1v95 | 0.6808 |
| tt_100C_1v80 | 81.6793 |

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
