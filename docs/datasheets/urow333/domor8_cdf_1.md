# urow333__domor8_cdf_1

![layout](img/domor8_cdf_1.svg) ![symbol](img/domor8_cdf_1.sym.svg)

Size 8.64 x 3.33 um (18 sites of urow333_site), area 28.7712 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A0 | input | signal | 1.68 |
| A1 | input | signal | 1.69 |
| A2 | input | signal | 1.69 |
| A3 | input | signal | 1.69 |
| A4 | input | signal | 1.69 |
| A5 | input | signal | 1.69 |
| A6 | input | signal | 1.69 |
| A7 | input | signal | 1.68 |
| CLK | input | clock | 2.29 |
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
| tt_025C_1v80 | X | CLK (rising_edge) | 2 | 92.1 | - | 22.50 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 10 | 137.4 | - | 26.69 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 40 | 282.0 | - | 39.99 | - |
| tt_025C_1v80 | X | CLK (falling_edge) | 2 | - | 165.4 | - | 32.33 |
| tt_025C_1v80 | X | CLK (falling_edge) | 10 | - | 203.3 | - | 33.00 |
| tt_025C_1v80 | X | CLK (falling_edge) | 40 | - | 305.7 | - | 32.74 |
| tt_025C_1v80 | X | A0 (combinational_rise) | 2 | 88.9 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 10 | 134.2 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 40 | 279.0 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 2 | 89.2 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 10 | 134.7 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 40 | 279.6 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 2 | 88.9 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 10 | 134.2 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 40 | 279.0 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 2 | 89.2 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 10 | 134.7 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 40 | 279.6 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 2 | 88.9 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 10 | 134.2 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 40 | 279.0 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 2 | 89.2 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 10 | 134.7 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 40 | 279.6 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 2 | 88.9 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 10 | 134.2 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 40 | 279.0 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 2 | 89.2 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 10 | 134.7 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 40 | 279.6 | - | - | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 2 | 136.8 | - | 17.41 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 10 | 197.8 | - | 21.18 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 40 | 391.6 | - | 31.25 | - |
| ss_100C_1v60 | X | CLK (falling_edge) | 2 | - | 247.4 | - | 26.54 |
| ss_100C_1v60 | X | CLK (falling_edge) | 10 | - | 304.6 | - | 27.00 |
| ss_100C_1v60 | X | CLK (falling_edge) | 40 | - | 455.0 | - | 27.19 |
| ss_100C_1v60 | X | A0 (combinational_rise) | 2 | 133.2 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 10 | 194.7 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 40 | 388.5 | - | - | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 2 | 69.8 | - | 27.79 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 10 | 106.3 | - | 33.37 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 40 | 234.3 | - | 51.48 | - |
| ff_n40C_1v95 | X | CLK (falling_edge) | 2 | - | 116.3 | - | 36.32 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 10 | - | 146.3 | - | 36.52 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 40 | - | 221.2 | - | 36.76 |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 2 | 66.3 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 10 | 102.8 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 40 | 231.2 | - | - | - |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | A0 | setup_rising | CLK | - | -73.3 |
| tt_025C_1v80 | A0 | hold_rising | CLK | - | 96.8 |
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 150.3 | 145.5 |
| ss_100C_1v60 | A0 | setup_rising | CLK | - | -116.5 |
| ss_100C_1v60 | A0 | hold_rising | CLK | - | 141.5 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 196.7 | 200.8 |
| ff_n40C_1v95 | A0 | setup_rising | CLK | - | -48.7 |
| ff_n40C_1v95 | A0 | hold_rising | CLK | - | 75.7 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 131.0 | 113.7 |

A0's checks stand for all eight inputs (each drives the same PDN device).

## Keeper margins

Measured by `urowlift characterize` in each corner's session under the conditions of `char/domino/bench.py` (docs/domino.md): unity noise gain (UNG) = amplitude of a pulse on A0 (50 ps edges, 200 ps top, 0.2 ns into evaluate, A1..A7 low, 5 fF) at which the peak of X equals it; charge sharing: A0 evaluates in cycle 1, then a VDD/2 50 ps pulse on A0 in cycle 2: droop of the dynamic node and peak of X.

| corner | UNG (V) | dyn droop (mV) | X peak (mV) |
|---|---|---|---|
| tt_025C_1v80 | 1.0769 | 288.88 | 4.19 |
| ss_100C_1v60 | 1.1329 | 102.06 | 4.48 |
| ff_n40C_1v95 | 1.0245 | 543.49 | 7.73 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.4459 |
| ss_100C_1v60 | 2.2476 |
| ff_n40C_1v95 | 0.1816 |

## Devices (schematic netlist)

```
.subckt urow333__domor8_cdf_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK VGND VNB VPB VPWR X
XMP VPWR CLK dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.525 nf=1 m=1
XMK1 VPWR X dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.525 nf=1 m=1
XMN0 dyn A0 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN1 dyn A1 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN2 dyn A2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN3 dyn A3 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN4 dyn A4 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN5 dyn A5 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN6 dyn A6 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN7 dyn A7 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMF foot CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMIP VPWR dyn X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.925 nf=1 m=1
XMIN X dyn VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
