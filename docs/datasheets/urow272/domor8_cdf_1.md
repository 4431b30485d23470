# urow272__domor8_cdf_1

![layout](img/domor8_cdf_1.svg) ![symbol](img/domor8_cdf_1.sym.svg)

Size 8.28 x 2.72 um (18 sites of urow272_site), area 22.5216 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A0 | input | signal | 1.44 |
| A1 | input | signal | 1.48 |
| A2 | input | signal | 1.48 |
| A3 | input | signal | 1.48 |
| A4 | input | signal | 1.48 |
| A5 | input | signal | 1.48 |
| A6 | input | signal | 1.48 |
| A7 | input | signal | 1.45 |
| CLK | input | clock | 1.99 |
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
| tt_025C_1v80 | X | CLK (rising_edge) | 2 | 112.2 | - | 18.10 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 10 | 183.3 | - | 23.42 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 40 | 430.8 | - | 40.11 | - |
| tt_025C_1v80 | X | CLK (falling_edge) | 2 | - | 163.5 | - | 24.26 |
| tt_025C_1v80 | X | CLK (falling_edge) | 10 | - | 216.8 | - | 24.15 |
| tt_025C_1v80 | X | CLK (falling_edge) | 40 | - | 359.6 | - | 24.61 |
| tt_025C_1v80 | X | A0 (combinational_rise) | 2 | 108.9 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 10 | 180.6 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 40 | 428.2 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 2 | 109.0 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 10 | 180.6 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 40 | 428.2 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 2 | 109.0 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 10 | 180.6 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 40 | 428.2 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 2 | 109.0 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 10 | 180.6 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 40 | 428.2 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 2 | 109.0 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 10 | 180.6 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 40 | 428.2 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 2 | 109.0 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 10 | 180.6 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 40 | 428.2 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 2 | 109.0 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 10 | 180.6 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 40 | 428.2 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 2 | 109.0 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 10 | 180.6 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 40 | 428.3 | - | - | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 2 | 174.5 | - | 14.32 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 10 | 276.1 | - | 18.59 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 40 | 616.9 | - | 31.28 | - |
| ss_100C_1v60 | X | CLK (falling_edge) | 2 | - | 252.6 | - | 19.54 |
| ss_100C_1v60 | X | CLK (falling_edge) | 10 | - | 334.4 | - | 20.11 |
| ss_100C_1v60 | X | CLK (falling_edge) | 40 | - | 560.9 | - | 19.88 |
| ss_100C_1v60 | X | A0 (combinational_rise) | 2 | 170.6 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 10 | 272.9 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 40 | 613.8 | - | - | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 2 | 80.8 | - | 21.81 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 10 | 135.9 | - | 28.42 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 40 | 332.8 | - | 50.07 | - |
| ff_n40C_1v95 | X | CLK (falling_edge) | 2 | - | 116.2 | - | 27.58 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 10 | - | 154.8 | - | 27.56 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 40 | - | 256.9 | - | 27.54 |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 2 | 78.1 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 10 | 133.6 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 40 | 330.8 | - | - | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 2 | 118.3 | - | 19.12 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 10 | 189.5 | - | 25.45 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 40 | 430.4 | - | 45.21 | - |
| tt_100C_1v80 | X | CLK (falling_edge) | 2 | - | 158.6 | - | 24.52 |
| tt_100C_1v80 | X | CLK (falling_edge) | 10 | - | 214.4 | - | 24.80 |
| tt_100C_1v80 | X | CLK (falling_edge) | 40 | - | 370.3 | - | 24.64 |
| tt_100C_1v80 | X | A0 (combinational_rise) | 2 | 113.6 | - | - | - |
| tt_100C_1v80 | X | A0 (combinational_rise) | 10 | 185.4 | - | - | - |
| tt_100C_1v80 | X | A0 (combinational_rise) | 40 | 426.5 | - | - | - |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | A0 | setup_rising | CLK | - | -90.8 |
| tt_025C_1v80 | A0 | hold_rising | CLK | - | 125.7 |
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 219.4 | 291.3 |
| ss_100C_1v60 | A0 | setup_rising | CLK | - | -149.3 |
| ss_100C_1v60 | A0 | hold_rising | CLK | - | 191.2 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 302.2 | 437.1 |
| ff_n40C_1v95 | A0 | setup_rising | CLK | - | -61.0 |
| ff_n40C_1v95 | A0 | hold_rising | CLK | - | 93.6 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 180.8 | 217.5 |
| tt_100C_1v80 | A0 | setup_rising | CLK | - | -100.2 |
| tt_100C_1v80 | A0 | hold_rising | CLK | - | 136.8 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | 231.0 | 297.6 |

A0's checks stand for all eight inputs (each drives the same kind of PDN device).

## Keeper margins

Measured by `urowlift characterize` in each corner's session under the conditions of `char/domino/bench.py` (docs/domino.md): unity noise gain (UNG) = amplitude of a pulse on A0 (50 ps edges, 200 ps top, 0.2 ns into evaluate, A1..A7 low, 5 fF) at which the peak of X equals it; charge sharing: A0 evaluates in cycle 1, then a VDD/2 50 ps pulse on A0 in cycle 2: droop of the dynamic node and peak of X.

| corner | UNG (V) | dyn droop (mV) | X peak (mV) |
|---|---|---|---|
| tt_025C_1v80 | 1.1766 | 241.42 | 4.25 |
| ss_100C_1v60 | 1.2789 | 81.30 | 5.64 |
| ff_n40C_1v95 | 1.1155 | 462.31 | 6.71 |
| tt_100C_1v80 | 1.2213 | 236.03 | 4.88 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.2548 |
| ss_100C_1v60 | 1.2067 |
| ff_n40C_1v95 | 0.1323 |
| tt_100C_1v80 | 8.1925 |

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
