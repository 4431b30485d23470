# urow333__domor8_cdf_1

![layout](img/domor8_cdf_1.svg) ![symbol](img/domor8_cdf_1.sym.svg)

Size 7.68 x 3.33 um (16 sites of urow333_site), area 25.5744 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A0 | input | signal | 2.08 |
| A1 | input | signal | 2.06 |
| A2 | input | signal | 2.07 |
| A3 | input | signal | 2.07 |
| A4 | input | signal | 2.07 |
| A5 | input | signal | 2.07 |
| A6 | input | signal | 2.07 |
| A7 | input | signal | 2.03 |
| CLK | input | clock | 2.57 |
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
| tt_025C_1v80 | X | CLK (rising_edge) | 2 | 101.1 | - | 21.76 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 10 | 157.3 | - | 27.65 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 40 | 354.0 | - | 45.11 | - |
| tt_025C_1v80 | X | CLK (falling_edge) | 2 | - | 163.5 | - | 33.25 |
| tt_025C_1v80 | X | CLK (falling_edge) | 10 | - | 204.1 | - | 33.29 |
| tt_025C_1v80 | X | CLK (falling_edge) | 40 | - | 305.1 | - | 33.40 |
| tt_025C_1v80 | X | A0 (combinational_rise) | 2 | 98.0 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 10 | 154.6 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 40 | 351.6 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 2 | 98.0 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 10 | 154.6 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 40 | 351.6 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 2 | 98.0 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 10 | 154.6 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 40 | 351.6 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 2 | 98.0 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 10 | 154.6 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 40 | 351.6 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 2 | 98.0 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 10 | 154.6 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 40 | 351.6 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 2 | 98.0 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 10 | 154.6 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 40 | 351.6 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 2 | 98.0 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 10 | 154.6 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 40 | 351.6 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 2 | 98.0 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 10 | 154.6 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 40 | 351.6 | - | - | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 2 | 151.6 | - | 17.53 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 10 | 229.1 | - | 21.93 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 40 | 491.5 | - | 35.19 | - |
| ss_100C_1v60 | X | CLK (falling_edge) | 2 | - | 245.8 | - | 27.28 |
| ss_100C_1v60 | X | CLK (falling_edge) | 10 | - | 304.6 | - | 27.45 |
| ss_100C_1v60 | X | CLK (falling_edge) | 40 | - | 454.3 | - | 27.72 |
| ss_100C_1v60 | X | A0 (combinational_rise) | 2 | 147.9 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 10 | 226.1 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 40 | 488.4 | - | - | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 2 | 76.7 | - | 27.35 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 10 | 125.0 | - | 34.68 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 40 | 299.1 | - | 59.29 | - |
| ff_n40C_1v95 | X | CLK (falling_edge) | 2 | - | 115.8 | - | 37.72 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 10 | - | 145.9 | - | 36.99 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 40 | - | 220.3 | - | 37.89 |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 2 | 73.9 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 10 | 122.5 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 40 | 297.0 | - | - | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 2 | 106.4 | - | 23.70 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 10 | 162.1 | - | 29.98 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 40 | 352.3 | - | 50.42 | - |
| tt_100C_1v80 | X | CLK (falling_edge) | 2 | - | 157.1 | - | 33.95 |
| tt_100C_1v80 | X | CLK (falling_edge) | 10 | - | 198.8 | - | 32.89 |
| tt_100C_1v80 | X | CLK (falling_edge) | 40 | - | 307.8 | - | 34.26 |
| tt_100C_1v80 | X | A0 (combinational_rise) | 2 | 102.0 | - | - | - |
| tt_100C_1v80 | X | A0 (combinational_rise) | 10 | 158.2 | - | - | - |
| tt_100C_1v80 | X | A0 (combinational_rise) | 40 | 348.6 | - | - | - |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | A0 | setup_rising | CLK | - | -77.4 |
| tt_025C_1v80 | A0 | hold_rising | CLK | - | 106.7 |
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 179.1 | 267.8 |
| ss_100C_1v60 | A0 | setup_rising | CLK | - | -123.4 |
| ss_100C_1v60 | A0 | hold_rising | CLK | - | 156.8 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 239.1 | 386.6 |
| ff_n40C_1v95 | A0 | setup_rising | CLK | - | -53.2 |
| ff_n40C_1v95 | A0 | hold_rising | CLK | - | 83.3 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 160.7 | 201.8 |
| tt_100C_1v80 | A0 | setup_rising | CLK | - | -85.6 |
| tt_100C_1v80 | A0 | hold_rising | CLK | - | 115.6 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | 190.5 | 268.5 |

A0's checks stand for all eight inputs (each drives the same kind of PDN device).

## Keeper margins

Measured by `urowlift characterize` in each corner's session under the conditions of `char/domino/bench.py` (docs/domino.md): unity noise gain (UNG) = amplitude of a pulse on A0 (50 ps edges, 200 ps top, 0.2 ns into evaluate, A1..A7 low, 5 fF) at which the peak of X equals it; charge sharing: A0 evaluates in cycle 1, then a VDD/2 50 ps pulse on A0 in cycle 2: droop of the dynamic node and peak of X.

| corner | UNG (V) | dyn droop (mV) | X peak (mV) |
|---|---|---|---|
| tt_025C_1v80 | 1.0789 | 286.14 | 4.10 |
| ss_100C_1v60 | 1.1763 | 99.63 | 4.37 |
| ff_n40C_1v95 | 1.0259 | 544.71 | 7.27 |
| tt_100C_1v80 | 1.1255 | 278.61 | 5.18 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.3986 |
| ss_100C_1v60 | 2.0720 |
| ff_n40C_1v95 | 0.1644 |
| tt_100C_1v80 | 14.2481 |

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
