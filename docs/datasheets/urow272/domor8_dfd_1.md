# urow272__domor8_dfd_1

![layout](img/domor8_dfd_1.svg) ![symbol](img/domor8_dfd_1.sym.svg)

Size 26.68 x 2.72 um (58 sites of urow272_site), area 72.5696 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A0 | input | signal | 1.45 |
| A1 | input | signal | 1.50 |
| A2 | input | signal | 1.50 |
| A3 | input | signal | 1.50 |
| A4 | input | signal | 1.50 |
| A5 | input | signal | 1.50 |
| A6 | input | signal | 1.50 |
| A7 | input | signal | 1.47 |
| CLK | input | clock | 4.56 |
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
| tt_025C_1v80 | X | CLK (rising_edge) | 2 | 73.3 | - | 38.44 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 10 | 112.3 | - | 41.24 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 40 | 286.3 | - | 51.46 | - |
| tt_025C_1v80 | X | CLK (falling_edge) | 2 | - | 125.1 | - | 52.80 |
| tt_025C_1v80 | X | CLK (falling_edge) | 10 | - | 165.8 | - | 54.08 |
| tt_025C_1v80 | X | CLK (falling_edge) | 40 | - | 301.4 | - | 54.61 |
| tt_025C_1v80 | X | A0 (combinational_rise) | 2 | 120.8 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 10 | 170.7 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 40 | 381.4 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 2 | 120.9 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 10 | 170.8 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 40 | 381.6 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 2 | 120.9 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 10 | 170.8 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 40 | 381.6 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 2 | 120.9 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 10 | 170.8 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 40 | 381.6 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 2 | 120.9 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 10 | 170.8 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 40 | 381.6 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 2 | 120.9 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 10 | 170.8 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 40 | 381.6 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 2 | 120.9 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 10 | 170.8 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 40 | 381.6 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 2 | 120.9 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 10 | 170.8 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 40 | 381.6 | - | - | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 2 | 138.5 | - | 28.49 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 10 | 205.6 | - | 31.29 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 40 | 531.7 | - | 40.75 | - |
| ss_100C_1v60 | X | CLK (falling_edge) | 2 | - | 185.5 | - | 41.30 |
| ss_100C_1v60 | X | CLK (falling_edge) | 10 | - | 249.9 | - | 44.03 |
| ss_100C_1v60 | X | CLK (falling_edge) | 40 | - | 468.5 | - | 44.04 |
| ss_100C_1v60 | X | A0 (combinational_rise) | 2 | 185.7 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 10 | 264.1 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 40 | 657.4 | - | - | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 2 | 43.9 | - | 50.47 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 10 | 71.4 | - | 53.28 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 40 | 191.5 | - | 64.98 | - |
| ff_n40C_1v95 | X | CLK (falling_edge) | 2 | - | 92.1 | - | 60.21 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 10 | - | 121.1 | - | 61.35 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 40 | - | 217.0 | - | 63.33 |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 2 | 89.7 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 10 | 127.0 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 40 | 268.5 | - | - | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 2 | 79.7 | - | 40.88 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 10 | 117.7 | - | 43.76 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 40 | 266.5 | - | 55.03 | - |
| tt_100C_1v80 | X | CLK (falling_edge) | 2 | - | 124.8 | - | 54.33 |
| tt_100C_1v80 | X | CLK (falling_edge) | 10 | - | 169.1 | - | 55.97 |
| tt_100C_1v80 | X | CLK (falling_edge) | 40 | - | 319.2 | - | 53.54 |
| tt_100C_1v80 | X | A0 (combinational_rise) | 2 | 116.8 | - | - | - |
| tt_100C_1v80 | X | A0 (combinational_rise) | 10 | 159.0 | - | - | - |
| tt_100C_1v80 | X | A0 (combinational_rise) | 40 | 317.6 | - | - | - |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | A0 | setup_rising | CLK | - | -52.7 |
| tt_025C_1v80 | A0 | hold_rising | CLK | - | 95.3 |
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 208.1 | 97.6 |
| ss_100C_1v60 | A0 | setup_rising | CLK | - | -120.8 |
| ss_100C_1v60 | A0 | hold_rising | CLK | - | 165.5 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 323.8 | 123.3 |
| ff_n40C_1v95 | A0 | setup_rising | CLK | - | -24.7 |
| ff_n40C_1v95 | A0 | hold_rising | CLK | - | 66.7 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 138.6 | 83.8 |
| tt_100C_1v80 | A0 | setup_rising | CLK | - | -61.2 |
| tt_100C_1v80 | A0 | hold_rising | CLK | - | 104.9 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | 202.1 | 96.1 |

A0's checks stand for all eight inputs (each drives the same PDN device).

## Keeper margins

Measured by `urowlift characterize` in each corner's session under the conditions of `char/domino/bench.py` (docs/domino.md): unity noise gain (UNG) = amplitude of a pulse on A0 (50 ps edges, 200 ps top, 0.2 ns into evaluate, A1..A7 low, 5 fF) at which the peak of X equals it; charge sharing: A0 evaluates in cycle 1, then a VDD/2 50 ps pulse on A0 in cycle 2: droop of the dynamic node and peak of X.

| corner | UNG (V) | dyn droop (mV) | X peak (mV) |
|---|---|---|---|
| tt_025C_1v80 | 1.4937 | 182.13 | 8.41 |
| ss_100C_1v60 | 1.4471 | 60.88 | 10.92 |
| ff_n40C_1v95 | 1.5380 | 315.67 | 6.62 |
| tt_100C_1v80 | 1.4864 | 182.91 | 9.47 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.1588 |
| ss_100C_1v60 | 6.4300 |
| ff_n40C_1v95 | 0.3990 |
| tt_100C_1v80 | 44.0600 |

## Devices (schematic netlist)

```
.subckt urow272__domor8_dfd_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK VGND VNB VPB VPWR X
XMP VPWR CLK dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMK1 VPWR X dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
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
XM1 foot foot VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20.8 nf=1 m=1
XM2 dyn foot VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.3 nf=1 m=1
XM3 foot CLKB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XM4 foot X VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
