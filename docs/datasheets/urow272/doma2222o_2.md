# urow272__doma2222o_2

![layout](img/doma2222o_2.svg) ![symbol](img/doma2222o_2.sym.svg)

Size 25.76 x 2.72 um (56 sites of urow272_site), area 70.0672 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A1 | input | signal | 5.89 |
| A2 | input | signal | 6.61 |
| B1 | input | signal | 5.89 |
| B2 | input | signal | 6.78 |
| C1 | input | signal | 5.89 |
| C2 | input | signal | 6.78 |
| D1 | input | signal | 5.90 |
| D2 | input | signal | 6.73 |
| CLK | input | clock | 12.66 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| X | output | signal |  |

## Function

A domino AND-OR. CLK low: precharge, X = 0. CLK high: evaluate, X = A1.A2 + B1.B2 + C1.C2 + D1.D2; once X has risen it stays high until CLK falls. **The inputs must be low during precharge and stable (or only rising) before CLK rises**; the setup and hold on CLK below say by how much (measured on A1 with A2 high). The Liberty gives X no function (the tools time it from the arcs).

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded); `-` where the arc has no such edge.

| corner | output | arc | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | X | CLK (rising_edge) | 2 | 46.9 | - | 33.77 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 10 | 58.3 | - | 34.35 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 40 | 91.1 | - | 37.98 | - |
| tt_025C_1v80 | X | CLK (falling_edge) | 2 | - | 300.6 | - | 68.80 |
| tt_025C_1v80 | X | CLK (falling_edge) | 10 | - | 352.5 | - | 68.10 |
| tt_025C_1v80 | X | CLK (falling_edge) | 40 | - | 505.3 | - | 69.69 |
| tt_025C_1v80 | X | A1 (combinational_rise) | 2 | 60.7 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 10 | 72.1 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 40 | 104.8 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 2 | 64.7 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 10 | 76.1 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 40 | 108.7 | - | - | - |
| tt_025C_1v80 | X | B1 (combinational_rise) | 2 | 60.7 | - | - | - |
| tt_025C_1v80 | X | B1 (combinational_rise) | 10 | 72.1 | - | - | - |
| tt_025C_1v80 | X | B1 (combinational_rise) | 40 | 104.8 | - | - | - |
| tt_025C_1v80 | X | B2 (combinational_rise) | 2 | 64.8 | - | - | - |
| tt_025C_1v80 | X | B2 (combinational_rise) | 10 | 76.2 | - | - | - |
| tt_025C_1v80 | X | B2 (combinational_rise) | 40 | 108.9 | - | - | - |
| tt_025C_1v80 | X | C1 (combinational_rise) | 2 | 60.7 | - | - | - |
| tt_025C_1v80 | X | C1 (combinational_rise) | 10 | 72.1 | - | - | - |
| tt_025C_1v80 | X | C1 (combinational_rise) | 40 | 104.8 | - | - | - |
| tt_025C_1v80 | X | C2 (combinational_rise) | 2 | 64.8 | - | - | - |
| tt_025C_1v80 | X | C2 (combinational_rise) | 10 | 76.2 | - | - | - |
| tt_025C_1v80 | X | C2 (combinational_rise) | 40 | 108.9 | - | - | - |
| tt_025C_1v80 | X | D1 (combinational_rise) | 2 | 60.8 | - | - | - |
| tt_025C_1v80 | X | D1 (combinational_rise) | 10 | 72.2 | - | - | - |
| tt_025C_1v80 | X | D1 (combinational_rise) | 40 | 104.8 | - | - | - |
| tt_025C_1v80 | X | D2 (combinational_rise) | 2 | 64.8 | - | - | - |
| tt_025C_1v80 | X | D2 (combinational_rise) | 10 | 76.2 | - | - | - |
| tt_025C_1v80 | X | D2 (combinational_rise) | 40 | 108.9 | - | - | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 2 | 77.6 | - | 24.95 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 10 | 94.1 | - | 25.51 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 40 | 139.6 | - | 27.69 | - |
| ss_100C_1v60 | X | CLK (falling_edge) | 2 | - | 450.1 | - | 57.66 |
| ss_100C_1v60 | X | CLK (falling_edge) | 10 | - | 528.3 | - | 56.12 |
| ss_100C_1v60 | X | CLK (falling_edge) | 40 | - | 766.6 | - | 57.17 |
| ss_100C_1v60 | X | A1 (combinational_rise) | 2 | 93.2 | - | - | - |
| ss_100C_1v60 | X | A1 (combinational_rise) | 10 | 109.7 | - | - | - |
| ss_100C_1v60 | X | A1 (combinational_rise) | 40 | 154.9 | - | - | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 2 | 31.7 | - | 43.66 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 10 | 40.9 | - | 44.71 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 40 | 68.9 | - | 47.87 | - |
| ff_n40C_1v95 | X | CLK (falling_edge) | 2 | - | 219.8 | - | 78.96 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 10 | - | 258.3 | - | 77.66 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 40 | - | 369.3 | - | 78.30 |
| ff_n40C_1v95 | X | A1 (combinational_rise) | 2 | 44.2 | - | - | - |
| ff_n40C_1v95 | X | A1 (combinational_rise) | 10 | 53.6 | - | - | - |
| ff_n40C_1v95 | X | A1 (combinational_rise) | 40 | 81.6 | - | - | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 2 | 47.6 | - | 34.37 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 10 | 59.5 | - | 36.09 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 40 | 92.5 | - | 39.06 | - |
| tt_100C_1v80 | X | CLK (falling_edge) | 2 | - | 301.6 | - | 72.73 |
| tt_100C_1v80 | X | CLK (falling_edge) | 10 | - | 354.2 | - | 72.16 |
| tt_100C_1v80 | X | CLK (falling_edge) | 40 | - | 517.7 | - | 72.07 |
| tt_100C_1v80 | X | A1 (combinational_rise) | 2 | 62.1 | - | - | - |
| tt_100C_1v80 | X | A1 (combinational_rise) | 10 | 74.0 | - | - | - |
| tt_100C_1v80 | X | A1 (combinational_rise) | 40 | 106.7 | - | - | - |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | A1 | setup_rising | CLK | - | -40.1 |
| tt_025C_1v80 | A1 | hold_rising | CLK | - | 59.3 |
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 75.9 | 532.8 |
| ss_100C_1v60 | A1 | setup_rising | CLK | - | -70.4 |
| ss_100C_1v60 | A1 | hold_rising | CLK | - | 89.4 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 97.7 | 809.1 |
| ff_n40C_1v95 | A1 | setup_rising | CLK | - | -22.8 |
| ff_n40C_1v95 | A1 | hold_rising | CLK | - | 44.6 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 66.2 | 394.6 |
| tt_100C_1v80 | A1 | setup_rising | CLK | - | -39.4 |
| tt_100C_1v80 | A1 | hold_rising | CLK | - | 61.4 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | 76.4 | 554.2 |

A1's checks stand for all eight inputs (each drives the same kind of PDN device).

## Keeper margins

Measured by `urowlift characterize` in each corner's session under the conditions of `char/domino/bench.py` (docs/domino.md): unity noise gain (UNG) = amplitude of a pulse on A0 (50 ps edges, 200 ps top, 0.2 ns into evaluate, A1..A7 low, 5 fF) at which the peak of X equals it; charge sharing: A0 evaluates in cycle 1, then a VDD/2 50 ps pulse on A0 in cycle 2: droop of the dynamic node and peak of X.

| corner | UNG (V) | dyn droop (mV) | X peak (mV) |
|---|---|---|---|
| tt_025C_1v80 | 0.8718 | 397.70 | 27.40 |
| ss_100C_1v60 | 0.9319 | 126.70 | 33.51 |
| ff_n40C_1v95 | 0.8170 | 783.46 | 84.75 |
| tt_100C_1v80 | 0.8630 | 378.54 | 31.55 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.8042 |
| ss_100C_1v60 | 9.5647 |
| ff_n40C_1v95 | 0.5411 |
| tt_100C_1v80 | 68.9542 |

## Devices (schematic netlist)

```
.subckt urow272__doma2222o_2 A1 A2 B1 B2 C1 C2 D1 D2 CLK VGND VNB VPB VPWR X
XMP VPWR CLK dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.7 nf=1 m=1
XMK1 VPWR X dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNA1_0 dyn A1 s00 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMNA2_0 s00 A2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMNA1_1 dyn A1 s01 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMNA2_1 s01 A2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMNA1_2 dyn A1 s02 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMNA2_2 s02 A2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMNA1_3 dyn A1 s03 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMNA2_3 s03 A2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMNB1_0 dyn B1 s10 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMNB2_0 s10 B2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMNB1_1 dyn B1 s11 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMNB2_1 s11 B2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMNB1_2 dyn B1 s12 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMNB2_2 s12 B2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMNB1_3 dyn B1 s13 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMNB2_3 s13 B2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMNC1_0 dyn C1 s20 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMNC2_0 s20 C2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMNC1_1 dyn C1 s21 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMNC2_1 s21 C2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMNC1_2 dyn C1 s22 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMNC2_2 s22 C2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMNC1_3 dyn C1 s23 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMNC2_3 s23 C2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMND1_0 dyn D1 s30 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMND2_0 s30 D2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMND1_1 dyn D1 s31 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMND2_1 s31 D2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMND1_2 dyn D1 s32 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMND2_2 s32 D2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMND1_3 dyn D1 s33 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMND2_3 s33 D2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMF foot CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.85 nf=1 m=1
XMIP VPWR dyn X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 m=1
XMIN X dyn VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
