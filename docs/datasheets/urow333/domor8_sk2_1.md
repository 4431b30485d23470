# urow333__domor8_sk2_1

![layout](img/domor8_sk2_1.svg) ![symbol](img/domor8_sk2_1.sym.svg)

Size 24.48 x 3.33 um (51 sites of urow333_site), area 81.5184 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A0 | input | signal | 2.06 |
| A1 | input | signal | 2.08 |
| A2 | input | signal | 2.08 |
| A3 | input | signal | 2.08 |
| A4 | input | signal | 2.08 |
| A5 | input | signal | 2.08 |
| A6 | input | signal | 2.08 |
| A7 | input | signal | 2.06 |
| CLK | input | clock | 5.64 |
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
| tt_025C_1v80 | X | CLK (rising_edge) | 2 | 51.0 | - | 44.64 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 10 | 74.6 | - | 46.05 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 40 | 164.6 | - | 49.97 | - |
| tt_025C_1v80 | X | CLK (falling_edge) | 2 | - | 117.3 | - | 67.95 |
| tt_025C_1v80 | X | CLK (falling_edge) | 10 | - | 144.6 | - | 71.26 |
| tt_025C_1v80 | X | CLK (falling_edge) | 40 | - | 233.4 | - | 68.55 |
| tt_025C_1v80 | X | A0 (combinational_rise) | 2 | 103.8 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 10 | 137.8 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 40 | 269.0 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 2 | 103.9 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 10 | 137.9 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 40 | 269.2 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 2 | 103.9 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 10 | 137.9 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 40 | 269.2 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 2 | 103.9 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 10 | 137.9 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 40 | 269.2 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 2 | 103.9 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 10 | 137.9 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 40 | 269.2 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 2 | 103.9 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 10 | 137.9 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 40 | 269.2 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 2 | 103.9 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 10 | 137.9 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 40 | 269.2 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 2 | 103.9 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 10 | 137.9 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 40 | 269.2 | - | - | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 2 | 97.1 | - | 32.31 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 10 | 134.8 | - | 33.51 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 40 | 278.0 | - | 37.11 | - |
| ss_100C_1v60 | X | CLK (falling_edge) | 2 | - | 168.7 | - | 54.45 |
| ss_100C_1v60 | X | CLK (falling_edge) | 10 | - | 209.2 | - | 56.24 |
| ss_100C_1v60 | X | CLK (falling_edge) | 40 | - | 343.6 | - | 56.66 |
| ss_100C_1v60 | X | A0 (combinational_rise) | 2 | 152.6 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 10 | 201.0 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 40 | 389.7 | - | - | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 2 | 28.0 | - | 58.77 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 10 | 45.3 | - | 60.66 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 40 | 111.2 | - | 65.45 | - |
| ff_n40C_1v95 | X | CLK (falling_edge) | 2 | - | 88.5 | - | 78.27 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 10 | - | 108.7 | - | 78.37 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 40 | - | 173.7 | - | 80.18 |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 2 | 78.5 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 10 | 105.0 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 40 | 202.5 | - | - | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 2 | 56.9 | - | 47.21 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 10 | 80.0 | - | 48.72 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 40 | 165.3 | - | 53.32 | - |
| tt_100C_1v80 | X | CLK (falling_edge) | 2 | - | 117.0 | - | 71.56 |
| tt_100C_1v80 | X | CLK (falling_edge) | 10 | - | 146.7 | - | 71.63 |
| tt_100C_1v80 | X | CLK (falling_edge) | 40 | - | 245.0 | - | 72.15 |
| tt_100C_1v80 | X | A0 (combinational_rise) | 2 | 100.2 | - | - | - |
| tt_100C_1v80 | X | A0 (combinational_rise) | 10 | 128.5 | - | - | - |
| tt_100C_1v80 | X | A0 (combinational_rise) | 40 | 229.6 | - | - | - |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | A0 | setup_rising | CLK | - | -4.3 |
| tt_025C_1v80 | A0 | hold_rising | CLK | - | 62.9 |
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 131.6 | 97.0 |
| ss_100C_1v60 | A0 | setup_rising | CLK | - | -36.8 |
| ss_100C_1v60 | A0 | hold_rising | CLK | - | 100.0 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 229.2 | 119.6 |
| ff_n40C_1v95 | A0 | setup_rising | CLK | - | 125.3 |
| ff_n40C_1v95 | A0 | hold_rising | CLK | - | 46.3 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 86.1 | 84.8 |
| tt_100C_1v80 | A0 | setup_rising | CLK | - | -16.1 |
| tt_100C_1v80 | A0 | hold_rising | CLK | - | 70.8 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | 158.3 | 95.0 |

A0's checks stand for all eight inputs (each drives the same PDN device).

## Keeper margins

Measured by `urowlift characterize` in each corner's session under the conditions of `char/domino/bench.py` (docs/domino.md): unity noise gain (UNG) = amplitude of a pulse on A0 (50 ps edges, 200 ps top, 0.2 ns into evaluate, A1..A7 low, 5 fF) at which the peak of X equals it; charge sharing: A0 evaluates in cycle 1, then a VDD/2 50 ps pulse on A0 in cycle 2: droop of the dynamic node and peak of X.

| corner | UNG (V) | dyn droop (mV) | X peak (mV) |
|---|---|---|---|
| tt_025C_1v80 | 1.3713 | 219.63 | 7.33 |
| ss_100C_1v60 | 1.3318 | 72.33 | 9.46 |
| ff_n40C_1v95 | 1.3858 | 386.46 | 5.78 |
| tt_100C_1v80 | 1.3300 | 221.55 | 8.40 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.5537 |
| ss_100C_1v60 | 8.2846 |
| ff_n40C_1v95 | 0.5150 |
| tt_100C_1v80 | 60.5473 |

## Devices (schematic netlist)

```
.subckt urow333__domor8_sk2_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK VGND VNB VPB VPWR X
XMP VPWR CLK dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.69 nf=1 m=1
XMK1 k1 X dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.525 nf=1 m=1
XMK2 VPWR VGND k1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.525 nf=1 m=1
XMN0 dyn A0 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN1 dyn A1 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN2 dyn A2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN3 dyn A3 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN4 dyn A4 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN5 dyn A5 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN6 dyn A6 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN7 dyn A7 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMP2 VPWR CLK dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.69 nf=1 m=1
XMP3 VPWR CLK dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.69 nf=1 m=1
XMCP VPWR CLK CLKB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.69 nf=1 m=1
XMCN CLKB CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMIP VPWR dyn X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=3.75 nf=1 m=1
XMIN X dyn VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMD1 foot foot VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=23.4 nf=1 m=1
XMM1 dyn foot VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.95 nf=1 m=1
XM1 foot CLKB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XM2 foot X VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
