# urow272__domor8_cdf_1

![layout](img/domor8_cdf_1.svg) ![symbol](img/domor8_cdf_1.sym.svg)

Size 8.28 x 2.72 um (18 sites of urow272_site), area 22.5216 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A0 | input | signal | 1.14 |
| A1 | input | signal | 1.18 |
| A2 | input | signal | 1.18 |
| A3 | input | signal | 1.18 |
| A4 | input | signal | 1.18 |
| A5 | input | signal | 1.18 |
| A6 | input | signal | 1.18 |
| A7 | input | signal | 1.16 |
| CLK | input | clock | 1.70 |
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
| tt_025C_1v80 | X | CLK (rising_edge) | 2 | 105.1 | - | 18.16 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 10 | 161.9 | - | 22.92 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 40 | 349.5 | - | 35.74 | - |
| tt_025C_1v80 | X | CLK (falling_edge) | 2 | - | 169.8 | - | 24.15 |
| tt_025C_1v80 | X | CLK (falling_edge) | 10 | - | 222.0 | - | 24.14 |
| tt_025C_1v80 | X | CLK (falling_edge) | 40 | - | 365.4 | - | 24.49 |
| tt_025C_1v80 | X | A0 (combinational_rise) | 2 | 101.6 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 10 | 159.0 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 40 | 346.5 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 2 | 101.8 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 10 | 159.4 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 40 | 347.0 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 2 | 101.7 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 10 | 159.1 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 40 | 346.6 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 2 | 101.8 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 10 | 159.4 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 40 | 347.0 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 2 | 101.7 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 10 | 159.1 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 40 | 346.6 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 2 | 101.8 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 10 | 159.4 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 40 | 347.0 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 2 | 101.7 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 10 | 159.1 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 40 | 346.6 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 2 | 101.8 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 10 | 159.4 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 40 | 347.0 | - | - | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 2 | 161.2 | - | 14.43 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 10 | 240.1 | - | 17.85 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 40 | 492.3 | - | 27.62 | - |
| ss_100C_1v60 | X | CLK (falling_edge) | 2 | - | 262.5 | - | 19.66 |
| ss_100C_1v60 | X | CLK (falling_edge) | 10 | - | 343.2 | - | 19.93 |
| ss_100C_1v60 | X | CLK (falling_edge) | 40 | - | 570.3 | - | 20.17 |
| ss_100C_1v60 | X | A0 (combinational_rise) | 2 | 157.5 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 10 | 237.1 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 40 | 489.2 | - | - | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 2 | 78.6 | - | 22.75 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 10 | 126.9 | - | 28.25 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 40 | 292.3 | - | 46.64 | - |
| ff_n40C_1v95 | X | CLK (falling_edge) | 2 | - | 119.6 | - | 27.01 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 10 | - | 159.3 | - | 27.30 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 40 | - | 261.3 | - | 27.47 |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 2 | 75.7 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 10 | 123.4 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 40 | 289.2 | - | - | - |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | A0 | setup_rising | CLK | - | -85.2 |
| tt_025C_1v80 | A0 | hold_rising | CLK | - | 114.9 |
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 187.7 | 144.1 |
| ss_100C_1v60 | A0 | setup_rising | CLK | - | -140.6 |
| ss_100C_1v60 | A0 | hold_rising | CLK | - | 172.6 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 248.5 | 206.3 |
| ff_n40C_1v95 | A0 | setup_rising | CLK | - | -57.9 |
| ff_n40C_1v95 | A0 | hold_rising | CLK | - | 89.1 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 162.1 | 113.0 |

A0's checks stand for all eight inputs (each drives the same PDN device).

## Keeper margins

Measured by `urowlift characterize` in each corner's session under the conditions of `char/domino/bench.py` (docs/domino.md): unity noise gain (UNG) = amplitude of a pulse on A0 (50 ps edges, 200 ps top, 0.2 ns into evaluate, A1..A7 low, 5 fF) at which the peak of X equals it; charge sharing: A0 evaluates in cycle 1, then a VDD/2 50 ps pulse on A0 in cycle 2: droop of the dynamic node and peak of X.

| corner | UNG (V) | dyn droop (mV) | X peak (mV) |
|---|---|---|---|
| tt_025C_1v80 | 1.1700 | 238.80 | 4.24 |
| ss_100C_1v60 | 1.2356 | 81.04 | 5.64 |
| ff_n40C_1v95 | 1.0782 | 455.57 | 6.93 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.3612 |
| ss_100C_1v60 | 1.6877 |
| ff_n40C_1v95 | 0.1607 |

## Devices (schematic netlist)

```
.subckt urow272__domor8_cdf_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK VGND VNB VPB VPWR X
XMP VPWR CLK dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMK1 VPWR X dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN0 dyn A0 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN1 dyn A1 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN2 dyn A2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN3 dyn A3 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN4 dyn A4 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN5 dyn A5 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN6 dyn A6 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN7 dyn A7 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMF foot CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMIP VPWR dyn X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.74 nf=1 m=1
XMIN X dyn VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
