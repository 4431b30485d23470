# urow333__doma2222o_2

![layout](img/doma2222o_2.svg) ![symbol](img/doma2222o_2.sym.svg)

Size 25.44 x 3.33 um (53 sites of urow333_site), area 84.7152 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A1 | input | signal | 8.14 |
| A2 | input | signal | 8.71 |
| B1 | input | signal | 8.04 |
| B2 | input | signal | 8.85 |
| C1 | input | signal | 8.04 |
| C2 | input | signal | 8.85 |
| D1 | input | signal | 8.05 |
| D2 | input | signal | 8.80 |
| CLK | input | clock | 17.65 |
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
| tt_025C_1v80 | X | CLK (rising_edge) | 2 | 41.4 | - | 42.84 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 10 | 50.2 | - | 44.40 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 40 | 76.3 | - | 47.25 | - |
| tt_025C_1v80 | X | CLK (falling_edge) | 2 | - | 289.7 | - | 86.11 |
| tt_025C_1v80 | X | CLK (falling_edge) | 10 | - | 327.6 | - | 83.63 |
| tt_025C_1v80 | X | CLK (falling_edge) | 40 | - | 435.9 | - | 87.27 |
| tt_025C_1v80 | X | A1 (combinational_rise) | 2 | 53.6 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 10 | 62.5 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 40 | 88.4 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 2 | 57.4 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 10 | 66.3 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 40 | 92.2 | - | - | - |
| tt_025C_1v80 | X | B1 (combinational_rise) | 2 | 53.6 | - | - | - |
| tt_025C_1v80 | X | B1 (combinational_rise) | 10 | 62.5 | - | - | - |
| tt_025C_1v80 | X | B1 (combinational_rise) | 40 | 88.4 | - | - | - |
| tt_025C_1v80 | X | B2 (combinational_rise) | 2 | 57.5 | - | - | - |
| tt_025C_1v80 | X | B2 (combinational_rise) | 10 | 66.4 | - | - | - |
| tt_025C_1v80 | X | B2 (combinational_rise) | 40 | 92.3 | - | - | - |
| tt_025C_1v80 | X | C1 (combinational_rise) | 2 | 53.6 | - | - | - |
| tt_025C_1v80 | X | C1 (combinational_rise) | 10 | 62.5 | - | - | - |
| tt_025C_1v80 | X | C1 (combinational_rise) | 40 | 88.4 | - | - | - |
| tt_025C_1v80 | X | C2 (combinational_rise) | 2 | 57.5 | - | - | - |
| tt_025C_1v80 | X | C2 (combinational_rise) | 10 | 66.4 | - | - | - |
| tt_025C_1v80 | X | C2 (combinational_rise) | 40 | 92.3 | - | - | - |
| tt_025C_1v80 | X | D1 (combinational_rise) | 2 | 53.7 | - | - | - |
| tt_025C_1v80 | X | D1 (combinational_rise) | 10 | 62.5 | - | - | - |
| tt_025C_1v80 | X | D1 (combinational_rise) | 40 | 88.4 | - | - | - |
| tt_025C_1v80 | X | D2 (combinational_rise) | 2 | 57.5 | - | - | - |
| tt_025C_1v80 | X | D2 (combinational_rise) | 10 | 66.4 | - | - | - |
| tt_025C_1v80 | X | D2 (combinational_rise) | 40 | 92.3 | - | - | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 2 | 66.5 | - | 32.06 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 10 | 79.1 | - | 33.31 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 40 | 114.7 | - | 35.19 | - |
| ss_100C_1v60 | X | CLK (falling_edge) | 2 | - | 422.6 | - | 72.48 |
| ss_100C_1v60 | X | CLK (falling_edge) | 10 | - | 476.5 | - | 71.86 |
| ss_100C_1v60 | X | CLK (falling_edge) | 40 | - | 634.9 | - | 71.98 |
| ss_100C_1v60 | X | A1 (combinational_rise) | 2 | 79.9 | - | - | - |
| ss_100C_1v60 | X | A1 (combinational_rise) | 10 | 92.5 | - | - | - |
| ss_100C_1v60 | X | A1 (combinational_rise) | 40 | 127.9 | - | - | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 2 | 28.1 | - | 54.86 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 10 | 35.3 | - | 56.89 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 40 | 57.2 | - | 59.90 | - |
| ff_n40C_1v95 | X | CLK (falling_edge) | 2 | - | 225.5 | - | 98.82 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 10 | - | 254.7 | - | 98.55 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 40 | - | 337.0 | - | 96.88 |
| ff_n40C_1v95 | X | A1 (combinational_rise) | 2 | 39.2 | - | - | - |
| ff_n40C_1v95 | X | A1 (combinational_rise) | 10 | 46.5 | - | - | - |
| ff_n40C_1v95 | X | A1 (combinational_rise) | 40 | 68.5 | - | - | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 2 | 41.9 | - | 45.28 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 10 | 51.2 | - | 46.71 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 40 | 77.5 | - | 49.76 | - |
| tt_100C_1v80 | X | CLK (falling_edge) | 2 | - | 291.1 | - | 90.95 |
| tt_100C_1v80 | X | CLK (falling_edge) | 10 | - | 328.5 | - | 91.79 |
| tt_100C_1v80 | X | CLK (falling_edge) | 40 | - | 442.4 | - | 91.01 |
| tt_100C_1v80 | X | A1 (combinational_rise) | 2 | 54.9 | - | - | - |
| tt_100C_1v80 | X | A1 (combinational_rise) | 10 | 64.2 | - | - | - |
| tt_100C_1v80 | X | A1 (combinational_rise) | 40 | 90.3 | - | - | - |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | A1 | setup_rising | CLK | - | -34.8 |
| tt_025C_1v80 | A1 | hold_rising | CLK | - | 52.7 |
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 69.6 | 463.9 |
| ss_100C_1v60 | A1 | setup_rising | CLK | - | -60.4 |
| ss_100C_1v60 | A1 | hold_rising | CLK | - | 75.7 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 84.6 | 670.3 |
| ff_n40C_1v95 | A1 | setup_rising | CLK | - | -19.5 |
| ff_n40C_1v95 | A1 | hold_rising | CLK | - | 40.8 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 63.3 | 365.3 |
| tt_100C_1v80 | A1 | setup_rising | CLK | - | -34.4 |
| tt_100C_1v80 | A1 | hold_rising | CLK | - | 54.2 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | 69.4 | 478.2 |

A1's checks stand for all eight inputs (each drives the same kind of PDN device).

## Keeper margins

Measured by `urowlift characterize` in each corner's session under the conditions of `char/domino/bench.py` (docs/domino.md): unity noise gain (UNG) = amplitude of a pulse on A0 (50 ps edges, 200 ps top, 0.2 ns into evaluate, A1..A7 low, 5 fF) at which the peak of X equals it; charge sharing: A0 evaluates in cycle 1, then a VDD/2 50 ps pulse on A0 in cycle 2: droop of the dynamic node and peak of X.

| corner | UNG (V) | dyn droop (mV) | X peak (mV) |
|---|---|---|---|
| tt_025C_1v80 | 0.8229 | 489.31 | 19.66 |
| ss_100C_1v60 | 0.8780 | 170.20 | 25.51 |
| ff_n40C_1v95 | 0.7696 | 935.55 | 268.34 |
| tt_100C_1v80 | 0.8164 | 466.03 | 26.02 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 2.0468 |
| ss_100C_1v60 | 10.2622 |
| ff_n40C_1v95 | 0.6479 |
| tt_100C_1v80 | 81.5830 |

## Devices (schematic netlist)

```
.subckt urow333__doma2222o_2 A1 A2 B1 B2 C1 C2 D1 D2 CLK VGND VNB VPB VPWR X
XMP VPWR CLK dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.875 nf=1 m=1
XMK1 VPWR X dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.525 nf=1 m=1
XMNA1_0 dyn A1 s00 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMNA2_0 s00 A2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMNA1_1 dyn A1 s01 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMNA2_1 s01 A2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMNA1_2 dyn A1 s02 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMNA2_2 s02 A2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMNA1_3 dyn A1 s03 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMNA2_3 s03 A2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMNB1_0 dyn B1 s10 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMNB2_0 s10 B2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMNB1_1 dyn B1 s11 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMNB2_1 s11 B2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMNB1_2 dyn B1 s12 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMNB2_2 s12 B2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMNB1_3 dyn B1 s13 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMNB2_3 s13 B2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMNC1_0 dyn C1 s20 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMNC2_0 s20 C2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMNC1_1 dyn C1 s21 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMNC2_1 s21 C2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMNC1_2 dyn C1 s22 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMNC2_2 s22 C2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMNC1_3 dyn C1 s23 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMNC2_3 s23 C2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMND1_0 dyn D1 s30 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMND2_0 s30 D2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMND1_1 dyn D1 s31 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMND2_1 s31 D2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMND1_2 dyn D1 s32 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMND2_2 s32 D2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMND1_3 dyn D1 s33 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMND2_3 s33 D2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMF foot CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8.775 nf=1 m=1
XMIP VPWR dyn X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=7.5 nf=1 m=1
XMIN X dyn VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
