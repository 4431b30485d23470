# urow272__domor8_sk2_1

![layout](img/domor8_sk2_1.svg) ![symbol](img/domor8_sk2_1.sym.svg)

Size 23.46 x 2.72 um (51 sites of urow272_site), area 63.8112 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A0 | input | signal | 1.22 |
| A1 | input | signal | 1.25 |
| A2 | input | signal | 1.25 |
| A3 | input | signal | 1.25 |
| A4 | input | signal | 1.25 |
| A5 | input | signal | 1.25 |
| A6 | input | signal | 1.25 |
| A7 | input | signal | 1.24 |
| CLK | input | clock | 4.76 |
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
| tt_025C_1v80 | X | CLK (rising_edge) | 2 | 66.2 | - | 34.26 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 10 | 100.5 | - | 36.20 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 40 | 237.1 | - | 40.78 | - |
| tt_025C_1v80 | X | CLK (falling_edge) | 2 | - | 125.9 | - | 49.87 |
| tt_025C_1v80 | X | CLK (falling_edge) | 10 | - | 166.6 | - | 52.54 |
| tt_025C_1v80 | X | CLK (falling_edge) | 40 | - | 302.2 | - | 55.30 |
| tt_025C_1v80 | X | A0 (combinational_rise) | 2 | 119.4 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 10 | 167.3 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 40 | 348.5 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 2 | 119.5 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 10 | 167.4 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 40 | 348.7 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 2 | 119.5 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 10 | 167.4 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 40 | 348.7 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 2 | 119.5 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 10 | 167.4 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 40 | 348.7 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 2 | 119.5 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 10 | 167.4 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 40 | 348.7 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 2 | 119.5 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 10 | 167.4 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 40 | 348.7 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 2 | 119.5 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 10 | 167.4 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 40 | 348.7 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 2 | 119.4 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 10 | 167.4 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 40 | 348.7 | - | - | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 2 | 125.2 | - | 24.95 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 10 | 182.1 | - | 26.34 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 40 | 406.7 | - | 30.72 | - |
| ss_100C_1v60 | X | CLK (falling_edge) | 2 | - | 186.7 | - | 43.94 |
| ss_100C_1v60 | X | CLK (falling_edge) | 10 | - | 251.2 | - | 44.22 |
| ss_100C_1v60 | X | CLK (falling_edge) | 40 | - | 469.7 | - | 42.30 |
| ss_100C_1v60 | X | A0 (combinational_rise) | 2 | 181.2 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 10 | 252.5 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 40 | 538.0 | - | - | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 2 | 38.9 | - | 45.82 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 10 | 63.6 | - | 47.10 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 40 | 162.2 | - | 52.70 | - |
| ff_n40C_1v95 | X | CLK (falling_edge) | 2 | - | 92.6 | - | 60.12 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 10 | - | 121.7 | - | 61.14 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 40 | - | 217.6 | - | 61.28 |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 2 | 89.0 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 10 | 124.9 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 40 | 252.8 | - | - | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 2 | 72.0 | - | 36.26 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 10 | 105.2 | - | 38.00 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 40 | 226.8 | - | 43.07 | - |
| tt_100C_1v80 | X | CLK (falling_edge) | 2 | - | 125.6 | - | 55.30 |
| tt_100C_1v80 | X | CLK (falling_edge) | 10 | - | 169.9 | - | 56.65 |
| tt_100C_1v80 | X | CLK (falling_edge) | 40 | - | 320.0 | - | 54.95 |
| tt_100C_1v80 | X | A0 (combinational_rise) | 2 | 114.3 | - | - | - |
| tt_100C_1v80 | X | A0 (combinational_rise) | 10 | 153.7 | - | - | - |
| tt_100C_1v80 | X | A0 (combinational_rise) | 40 | 289.6 | - | - | - |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | A0 | setup_rising | CLK | - | -28.2 |
| tt_025C_1v80 | A0 | hold_rising | CLK | - | 80.9 |
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 196.9 | 253.0 |
| ss_100C_1v60 | A0 | setup_rising | CLK | - | -71.1 |
| ss_100C_1v60 | A0 | hold_rising | CLK | - | 136.9 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 300.9 | 374.2 |
| ff_n40C_1v95 | A0 | setup_rising | CLK | - | 129.9 |
| ff_n40C_1v95 | A0 | hold_rising | CLK | - | 56.9 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 130.0 | 191.1 |
| tt_100C_1v80 | A0 | setup_rising | CLK | - | -36.3 |
| tt_100C_1v80 | A0 | hold_rising | CLK | - | 89.1 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | 190.9 | 266.4 |

A0's checks stand for all eight inputs (each drives the same kind of PDN device).

## Keeper margins

Measured by `urowlift characterize` in each corner's session under the conditions of `char/domino/bench.py` (docs/domino.md): unity noise gain (UNG) = amplitude of a pulse on A0 (50 ps edges, 200 ps top, 0.2 ns into evaluate, A1..A7 low, 5 fF) at which the peak of X equals it; charge sharing: A0 evaluates in cycle 1, then a VDD/2 50 ps pulse on A0 in cycle 2: droop of the dynamic node and peak of X.

| corner | UNG (V) | dyn droop (mV) | X peak (mV) |
|---|---|---|---|
| tt_025C_1v80 | 1.4370 | 181.52 | 8.93 |
| ss_100C_1v60 | 1.3930 | 52.21 | 11.57 |
| ff_n40C_1v95 | 1.4427 | 331.62 | 7.01 |
| tt_100C_1v80 | 1.3872 | 182.05 | 10.04 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.1783 |
| ss_100C_1v60 | 6.4454 |
| ff_n40C_1v95 | 0.4218 |
| tt_100C_1v80 | 44.0793 |

## Devices (schematic netlist)

```
.subckt urow272__domor8_sk2_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK VGND VNB VPB VPWR X
XMP VPWR CLK dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.55 nf=1 m=1
XMK1 k1 X dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMK2 VPWR VGND k1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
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
XMD1 foot foot VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=15.6 nf=1 m=1
XMM1 dyn foot VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.3 nf=1 m=1
XM1 foot CLKB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XM2 foot X VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
