# urow272__domor8_cd_1

![layout](img/domor8_cd_1.svg) ![symbol](img/domor8_cd_1.sym.svg)

Size 7.82 x 2.72 um (17 sites of urow272_site), area 21.2704 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A0 | input | signal | 1.10 |
| A1 | input | signal | 1.15 |
| A2 | input | signal | 1.15 |
| A3 | input | signal | 1.15 |
| A4 | input | signal | 1.15 |
| A5 | input | signal | 1.15 |
| A6 | input | signal | 1.15 |
| A7 | input | signal | 1.14 |
| CLK | input | clock | 2.40 |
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
| tt_025C_1v80 | X | CLK (rising_edge) | 2 | 70.3 | - | 21.49 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 10 | 147.3 | - | 27.48 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 40 | 425.6 | - | 45.96 | - |
| tt_025C_1v80 | X | CLK (falling_edge) | 2 | - | 77.2 | - | 25.30 |
| tt_025C_1v80 | X | CLK (falling_edge) | 10 | - | 116.0 | - | 26.12 |
| tt_025C_1v80 | X | CLK (falling_edge) | 40 | - | 248.0 | - | 25.33 |
| tt_025C_1v80 | X | A0 (combinational_rise) | 2 | 107.6 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 10 | 184.8 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 40 | 462.9 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 2 | 107.7 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 10 | 184.9 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 40 | 462.9 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 2 | 107.7 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 10 | 184.9 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 40 | 462.9 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 2 | 107.7 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 10 | 184.9 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 40 | 462.9 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 2 | 107.7 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 10 | 184.9 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 40 | 462.9 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 2 | 107.7 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 10 | 184.9 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 40 | 462.9 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 2 | 107.7 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 10 | 184.9 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 40 | 463.0 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 2 | 107.8 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 10 | 185.0 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 40 | 463.1 | - | - | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 2 | 128.8 | - | 15.23 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 10 | 237.3 | - | 19.84 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 40 | 621.7 | - | 34.23 | - |
| ss_100C_1v60 | X | CLK (falling_edge) | 2 | - | 111.1 | - | 19.82 |
| ss_100C_1v60 | X | CLK (falling_edge) | 10 | - | 172.2 | - | 21.62 |
| ss_100C_1v60 | X | CLK (falling_edge) | 40 | - | 385.1 | - | 19.84 |
| ss_100C_1v60 | X | A0 (combinational_rise) | 2 | 166.3 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 10 | 275.1 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 40 | 659.5 | - | - | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 2 | 41.4 | - | 29.75 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 10 | 99.9 | - | 37.23 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 40 | 313.9 | - | 59.82 | - |
| ff_n40C_1v95 | X | CLK (falling_edge) | 2 | - | 58.8 | - | 29.50 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 10 | - | 86.7 | - | 29.37 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 40 | - | 180.2 | - | 28.71 |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 2 | 77.8 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 10 | 136.6 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 40 | 350.7 | - | - | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 2 | 78.0 | - | 24.01 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 10 | 152.3 | - | 30.09 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 40 | 417.1 | - | 51.93 | - |
| tt_100C_1v80 | X | CLK (falling_edge) | 2 | - | 75.9 | - | 25.34 |
| tt_100C_1v80 | X | CLK (falling_edge) | 10 | - | 118.3 | - | 24.97 |
| tt_100C_1v80 | X | CLK (falling_edge) | 40 | - | 264.5 | - | 25.13 |
| tt_100C_1v80 | X | A0 (combinational_rise) | 2 | 110.5 | - | - | - |
| tt_100C_1v80 | X | A0 (combinational_rise) | 10 | 185.2 | - | - | - |
| tt_100C_1v80 | X | A0 (combinational_rise) | 40 | 449.9 | - | - | - |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | A0 | setup_rising | CLK | - | -32.7 |
| tt_025C_1v80 | A0 | hold_rising | CLK | - | 100.1 |
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 259.1 | 189.5 |
| ss_100C_1v60 | A0 | setup_rising | CLK | - | -72.9 |
| ss_100C_1v60 | A0 | hold_rising | CLK | - | 159.6 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 372.0 | 275.3 |
| ff_n40C_1v95 | A0 | setup_rising | CLK | - | -11.9 |
| ff_n40C_1v95 | A0 | hold_rising | CLK | - | 73.4 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 120.3 | 148.8 |
| tt_100C_1v80 | A0 | setup_rising | CLK | - | -43.9 |
| tt_100C_1v80 | A0 | hold_rising | CLK | - | 110.9 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | 267.9 | 200.5 |

A0's checks stand for all eight inputs (each drives the same kind of PDN device).

## Keeper margins

Measured by `urowlift characterize` in each corner's session under the conditions of `char/domino/bench.py` (docs/domino.md): unity noise gain (UNG) = amplitude of a pulse on A0 (50 ps edges, 200 ps top, 0.2 ns into evaluate, A1..A7 low, 5 fF) at which the peak of X equals it; charge sharing: A0 evaluates in cycle 1, then a VDD/2 50 ps pulse on A0 in cycle 2: droop of the dynamic node and peak of X.

| corner | UNG (V) | dyn droop (mV) | X peak (mV) |
|---|---|---|---|
| tt_025C_1v80 | 1.1799 | 219.33 | 5.46 |
| ss_100C_1v60 | 1.2855 | 58.30 | 7.46 |
| ff_n40C_1v95 | 1.1260 | 429.56 | 6.24 |
| tt_100C_1v80 | 1.2258 | 218.01 | 6.25 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.4700 |
| ss_100C_1v60 | 2.6207 |
| ff_n40C_1v95 | 0.1861 |
| tt_100C_1v80 | 16.9744 |

## Devices (schematic netlist)

```
.subckt urow272__domor8_cd_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK VGND VNB VPB VPWR X
XMP VPWR CLK dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.7 nf=1 m=1
XMK1 VPWR X dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN0 dyn A0 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMN1 dyn A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMN2 dyn A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMN3 dyn A3 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMN4 dyn A4 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMN5 dyn A5 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMN6 dyn A6 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMN7 dyn A7 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMP2 VPWR CLK dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.7 nf=1 m=1
XMIP VPWR dyn X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 m=1
XMIN X dyn VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
