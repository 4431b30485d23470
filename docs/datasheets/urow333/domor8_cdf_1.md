# urow333__domor8_cdf_1

![layout](img/domor8_cdf_1.svg) ![symbol](img/domor8_cdf_1.sym.svg)

Size 8.64 x 3.33 um (18 sites of urow333_site), area 28.7712 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A0 | input | signal | 2.03 |
| A1 | input | signal | 2.04 |
| A2 | input | signal | 2.04 |
| A3 | input | signal | 2.04 |
| A4 | input | signal | 2.04 |
| A5 | input | signal | 2.04 |
| A6 | input | signal | 2.04 |
| A7 | input | signal | 2.02 |
| CLK | input | clock | 2.76 |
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
| tt_025C_1v80 | X | CLK (rising_edge) | 2 | 98.8 | - | 21.91 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 10 | 155.0 | - | 27.37 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 40 | 351.7 | - | 44.84 | - |
| tt_025C_1v80 | X | CLK (falling_edge) | 2 | - | 159.5 | - | 32.32 |
| tt_025C_1v80 | X | CLK (falling_edge) | 10 | - | 200.0 | - | 32.46 |
| tt_025C_1v80 | X | CLK (falling_edge) | 40 | - | 300.5 | - | 33.05 |
| tt_025C_1v80 | X | A0 (combinational_rise) | 2 | 95.5 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 10 | 152.2 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 40 | 349.0 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 2 | 95.6 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 10 | 152.2 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 40 | 349.1 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 2 | 95.6 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 10 | 152.2 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 40 | 349.1 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 2 | 95.6 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 10 | 152.2 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 40 | 349.1 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 2 | 95.6 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 10 | 152.2 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 40 | 349.1 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 2 | 95.6 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 10 | 152.2 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 40 | 349.1 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 2 | 95.6 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 10 | 152.2 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 40 | 349.1 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 2 | 95.6 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 10 | 152.2 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 40 | 349.1 | - | - | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 2 | 147.5 | - | 17.19 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 10 | 224.9 | - | 21.60 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 40 | 487.3 | - | 34.92 | - |
| ss_100C_1v60 | X | CLK (falling_edge) | 2 | - | 239.1 | - | 26.51 |
| ss_100C_1v60 | X | CLK (falling_edge) | 10 | - | 297.7 | - | 27.12 |
| ss_100C_1v60 | X | CLK (falling_edge) | 40 | - | 446.7 | - | 26.82 |
| ss_100C_1v60 | X | A0 (combinational_rise) | 2 | 143.7 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 10 | 221.9 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 40 | 484.3 | - | - | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 2 | 75.2 | - | 26.95 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 10 | 123.5 | - | 34.39 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 40 | 297.3 | - | 58.51 | - |
| ff_n40C_1v95 | X | CLK (falling_edge) | 2 | - | 113.4 | - | 36.27 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 10 | - | 143.4 | - | 36.67 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 40 | - | 217.5 | - | 36.86 |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 2 | 72.3 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 10 | 120.9 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 40 | 295.2 | - | - | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 2 | 104.0 | - | 23.40 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 10 | 159.7 | - | 29.70 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 40 | 349.6 | - | 50.22 | - |
| tt_100C_1v80 | X | CLK (falling_edge) | 2 | - | 153.3 | - | 32.87 |
| tt_100C_1v80 | X | CLK (falling_edge) | 10 | - | 194.9 | - | 33.70 |
| tt_100C_1v80 | X | CLK (falling_edge) | 40 | - | 303.3 | - | 33.47 |
| tt_100C_1v80 | X | A0 (combinational_rise) | 2 | 99.4 | - | - | - |
| tt_100C_1v80 | X | A0 (combinational_rise) | 10 | 155.7 | - | - | - |
| tt_100C_1v80 | X | A0 (combinational_rise) | 40 | 345.8 | - | - | - |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | A0 | setup_rising | CLK | - | -76.9 |
| tt_025C_1v80 | A0 | hold_rising | CLK | - | 105.2 |
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 176.6 | 140.8 |
| ss_100C_1v60 | A0 | setup_rising | CLK | - | -122.4 |
| ss_100C_1v60 | A0 | hold_rising | CLK | - | 153.8 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 233.5 | 193.5 |
| ff_n40C_1v95 | A0 | setup_rising | CLK | - | -52.9 |
| ff_n40C_1v95 | A0 | hold_rising | CLK | - | 82.5 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 158.7 | 111.0 |
| tt_100C_1v80 | A0 | setup_rising | CLK | - | -85.0 |
| tt_100C_1v80 | A0 | hold_rising | CLK | - | 113.9 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | 186.9 | 134.4 |

A0's checks stand for all eight inputs (each drives the same PDN device).

## Keeper margins

Measured by `urowlift characterize` in each corner's session under the conditions of `char/domino/bench.py` (docs/domino.md): unity noise gain (UNG) = amplitude of a pulse on A0 (50 ps edges, 200 ps top, 0.2 ns into evaluate, A1..A7 low, 5 fF) at which the peak of X equals it; charge sharing: A0 evaluates in cycle 1, then a VDD/2 50 ps pulse on A0 in cycle 2: droop of the dynamic node and peak of X.

| corner | UNG (V) | dyn droop (mV) | X peak (mV) |
|---|---|---|---|
| tt_025C_1v80 | 1.0779 | 291.27 | 4.14 |
| ss_100C_1v60 | 1.1412 | 101.67 | 4.55 |
| ff_n40C_1v95 | 1.0252 | 551.02 | 7.32 |
| tt_100C_1v80 | 1.1239 | 282.86 | 5.26 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.3986 |
| ss_100C_1v60 | 2.0717 |
| ff_n40C_1v95 | 0.1644 |
| tt_100C_1v80 | 14.2479 |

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
