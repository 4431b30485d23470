# urow272__domor8_dfd_1

![layout](img/domor8_dfd_1.svg) ![symbol](img/domor8_dfd_1.sym.svg)

Size 23.00 x 2.72 um (50 sites of urow272_site), area 62.5600 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A0 | input | signal | 1.36 |
| A1 | input | signal | 1.41 |
| A2 | input | signal | 1.41 |
| A3 | input | signal | 1.41 |
| A4 | input | signal | 1.41 |
| A5 | input | signal | 1.41 |
| A6 | input | signal | 1.41 |
| A7 | input | signal | 1.38 |
| CLK | input | clock | 4.43 |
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
| tt_025C_1v80 | X | CLK (rising_edge) | 2 | 68.3 | - | 34.21 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 10 | 101.7 | - | 35.25 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 40 | 230.5 | - | 38.40 | - |
| tt_025C_1v80 | X | CLK (falling_edge) | 2 | - | 126.8 | - | 53.70 |
| tt_025C_1v80 | X | CLK (falling_edge) | 10 | - | 167.3 | - | 54.09 |
| tt_025C_1v80 | X | CLK (falling_edge) | 40 | - | 302.9 | - | 55.98 |
| tt_025C_1v80 | X | A0 (combinational_rise) | 2 | 121.5 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 10 | 167.5 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 40 | 337.2 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 2 | 121.6 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 10 | 167.6 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 40 | 337.4 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 2 | 121.6 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 10 | 167.6 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 40 | 337.4 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 2 | 121.6 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 10 | 167.6 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 40 | 337.4 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 2 | 121.6 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 10 | 167.6 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 40 | 337.4 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 2 | 121.6 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 10 | 167.6 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 40 | 337.4 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 2 | 121.6 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 10 | 167.6 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 40 | 337.4 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 2 | 121.6 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 10 | 167.6 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 40 | 337.4 | - | - | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 2 | 129.5 | - | 24.97 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 10 | 185.1 | - | 26.13 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 40 | 396.1 | - | 28.61 | - |
| ss_100C_1v60 | X | CLK (falling_edge) | 2 | - | 188.2 | - | 43.83 |
| ss_100C_1v60 | X | CLK (falling_edge) | 10 | - | 252.5 | - | 46.81 |
| ss_100C_1v60 | X | CLK (falling_edge) | 40 | - | 471.0 | - | 45.79 |
| ss_100C_1v60 | X | A0 (combinational_rise) | 2 | 185.1 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 10 | 253.7 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 40 | 516.5 | - | - | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 2 | 40.1 | - | 45.13 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 10 | 64.2 | - | 46.53 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 40 | 157.1 | - | 49.75 | - |
| ff_n40C_1v95 | X | CLK (falling_edge) | 2 | - | 93.3 | - | 61.70 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 10 | - | 122.2 | - | 63.30 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 40 | - | 218.0 | - | 63.70 |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 2 | 90.3 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 10 | 124.9 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 40 | 246.5 | - | - | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 2 | 74.0 | - | 36.12 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 10 | 106.3 | - | 37.27 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 40 | 222.4 | - | 40.58 | - |
| tt_100C_1v80 | X | CLK (falling_edge) | 2 | - | 126.8 | - | 56.09 |
| tt_100C_1v80 | X | CLK (falling_edge) | 10 | - | 171.0 | - | 55.85 |
| tt_100C_1v80 | X | CLK (falling_edge) | 40 | - | 321.1 | - | 59.07 |
| tt_100C_1v80 | X | A0 (combinational_rise) | 2 | 116.1 | - | - | - |
| tt_100C_1v80 | X | A0 (combinational_rise) | 10 | 154.0 | - | - | - |
| tt_100C_1v80 | X | A0 (combinational_rise) | 40 | 283.3 | - | - | - |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | A0 | setup_rising | CLK | - | -28.0 |
| tt_025C_1v80 | A0 | hold_rising | CLK | - | 80.2 |
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 198.2 | 256.0 |
| ss_100C_1v60 | A0 | setup_rising | CLK | - | -72.3 |
| ss_100C_1v60 | A0 | hold_rising | CLK | - | 137.0 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 304.8 | 380.3 |
| ff_n40C_1v95 | A0 | setup_rising | CLK | - | 132.4 |
| ff_n40C_1v95 | A0 | hold_rising | CLK | - | 56.0 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 129.0 | 193.7 |
| tt_100C_1v80 | A0 | setup_rising | CLK | - | -36.2 |
| tt_100C_1v80 | A0 | hold_rising | CLK | - | 88.4 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | 192.0 | 271.7 |

A0's checks stand for all eight inputs (each drives the same kind of PDN device).

## Keeper margins

Measured by `urowlift characterize` in each corner's session under the conditions of `char/domino/bench.py` (docs/domino.md): unity noise gain (UNG) = amplitude of a pulse on A0 (50 ps edges, 200 ps top, 0.2 ns into evaluate, A1..A7 low, 5 fF) at which the peak of X equals it; charge sharing: A0 evaluates in cycle 1, then a VDD/2 50 ps pulse on A0 in cycle 2: droop of the dynamic node and peak of X.

| corner | UNG (V) | dyn droop (mV) | X peak (mV) |
|---|---|---|---|
| tt_025C_1v80 | 1.3929 | 181.98 | 9.67 |
| ss_100C_1v60 | 1.3917 | 54.30 | 12.46 |
| ff_n40C_1v95 | 1.4316 | 328.94 | 7.62 |
| tt_100C_1v80 | 1.3771 | 182.35 | 10.80 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.1488 |
| ss_100C_1v60 | 6.3351 |
| ff_n40C_1v95 | 0.3995 |
| tt_100C_1v80 | 43.1799 |

## Devices (schematic netlist)

```
.subckt urow272__domor8_dfd_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK VGND VNB VPB VPWR X
XMP VPWR CLK dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMK1 VPWR X dyn VPB sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 m=1
XMN0 dyn A0 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN1 dyn A1 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN2 dyn A2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN3 dyn A3 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN4 dyn A4 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN5 dyn A5 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN6 dyn A6 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN7 dyn A7 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMP2 VPWR CLK dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMP3 VPWR CLK dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMCP VPWR CLK CLKB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMCN CLKB CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMIP VPWR dyn X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 m=1
XMIN X dyn VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XM1 foot foot VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=15.6 nf=1 m=1
XM2 dyn foot VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.3 nf=1 m=1
XM3 foot CLKB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XM4 foot X VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
