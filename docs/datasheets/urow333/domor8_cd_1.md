# urow333__domor8_cd_1

![layout](img/domor8_cd_1.svg) ![symbol](img/domor8_cd_1.sym.svg)

Size 7.68 x 3.33 um (16 sites of urow333_site), area 25.5744 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A0 | input | signal | 1.59 |
| A1 | input | signal | 1.59 |
| A2 | input | signal | 1.60 |
| A3 | input | signal | 1.60 |
| A4 | input | signal | 1.60 |
| A5 | input | signal | 1.60 |
| A6 | input | signal | 1.60 |
| A7 | input | signal | 1.60 |
| CLK | input | clock | 2.70 |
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
| tt_025C_1v80 | X | CLK (rising_edge) | 2 | 59.3 | - | 29.08 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 10 | 119.3 | - | 35.00 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 40 | 338.2 | - | 54.91 | - |
| tt_025C_1v80 | X | CLK (falling_edge) | 2 | - | 76.0 | - | 34.83 |
| tt_025C_1v80 | X | CLK (falling_edge) | 10 | - | 102.4 | - | 32.29 |
| tt_025C_1v80 | X | CLK (falling_edge) | 40 | - | 188.5 | - | 35.43 |
| tt_025C_1v80 | X | A0 (combinational_rise) | 2 | 99.8 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 10 | 160.2 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 40 | 378.9 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 2 | 99.8 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 10 | 160.3 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 40 | 378.9 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 2 | 99.8 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 10 | 160.3 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 40 | 378.9 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 2 | 99.8 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 10 | 160.3 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 40 | 378.9 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 2 | 99.8 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 10 | 160.3 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 40 | 378.9 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 2 | 99.8 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 10 | 160.3 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 40 | 378.9 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 2 | 99.8 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 10 | 160.3 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 40 | 378.9 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 2 | 100.0 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 10 | 160.4 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 40 | 379.0 | - | - | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 2 | 106.3 | - | 20.53 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 10 | 187.8 | - | 24.94 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 40 | 481.3 | - | 39.56 | - |
| ss_100C_1v60 | X | CLK (falling_edge) | 2 | - | 106.8 | - | 28.80 |
| ss_100C_1v60 | X | CLK (falling_edge) | 10 | - | 145.9 | - | 28.53 |
| ss_100C_1v60 | X | CLK (falling_edge) | 40 | - | 276.1 | - | 28.74 |
| ss_100C_1v60 | X | A0 (combinational_rise) | 2 | 147.4 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 10 | 229.3 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 40 | 522.4 | - | - | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 2 | 34.8 | - | 40.29 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 10 | 83.9 | - | 47.48 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 40 | 264.8 | - | 73.42 | - |
| ff_n40C_1v95 | X | CLK (falling_edge) | 2 | - | 59.9 | - | 39.67 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 10 | - | 79.9 | - | 40.18 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 40 | - | 143.0 | - | 40.00 |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 2 | 75.0 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 10 | 124.4 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 40 | 305.4 | - | - | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 2 | 66.3 | - | 31.78 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 10 | 123.8 | - | 38.28 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 40 | 331.9 | - | 60.25 | - |
| tt_100C_1v80 | X | CLK (falling_edge) | 2 | - | 74.5 | - | 35.54 |
| tt_100C_1v80 | X | CLK (falling_edge) | 10 | - | 103.3 | - | 33.72 |
| tt_100C_1v80 | X | CLK (falling_edge) | 40 | - | 198.7 | - | 35.16 |
| tt_100C_1v80 | X | A0 (combinational_rise) | 2 | 102.3 | - | - | - |
| tt_100C_1v80 | X | A0 (combinational_rise) | 10 | 160.3 | - | - | - |
| tt_100C_1v80 | X | A0 (combinational_rise) | 40 | 368.4 | - | - | - |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | A0 | setup_rising | CLK | - | 119.8 |
| tt_025C_1v80 | A0 | hold_rising | CLK | - | 80.0 |
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 133.2 | 165.8 |
| ss_100C_1v60 | A0 | setup_rising | CLK | - | 89.6 |
| ss_100C_1v60 | A0 | hold_rising | CLK | - | 121.2 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 188.7 | 226.6 |
| ff_n40C_1v95 | A0 | setup_rising | CLK | - | 99.3 |
| ff_n40C_1v95 | A0 | hold_rising | CLK | - | 61.5 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 102.5 | 134.7 |
| tt_100C_1v80 | A0 | setup_rising | CLK | - | -21.5 |
| tt_100C_1v80 | A0 | hold_rising | CLK | - | 90.0 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | 221.7 | 173.1 |

A0's checks stand for all eight inputs (each drives the same kind of PDN device).

## Keeper margins

Measured by `urowlift characterize` in each corner's session under the conditions of `char/domino/bench.py` (docs/domino.md): unity noise gain (UNG) = amplitude of a pulse on A0 (50 ps edges, 200 ps top, 0.2 ns into evaluate, A1..A7 low, 5 fF) at which the peak of X equals it; charge sharing: A0 evaluates in cycle 1, then a VDD/2 50 ps pulse on A0 in cycle 2: droop of the dynamic node and peak of X.

| corner | UNG (V) | dyn droop (mV) | X peak (mV) |
|---|---|---|---|
| tt_025C_1v80 | 1.1201 | 271.78 | 4.73 |
| ss_100C_1v60 | 1.1800 | 80.44 | 6.51 |
| ff_n40C_1v95 | 1.0695 | 523.22 | 7.28 |
| tt_100C_1v80 | 1.1266 | 269.82 | 5.54 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.7397 |
| ss_100C_1v60 | 3.9309 |
| ff_n40C_1v95 | 0.2482 |
| tt_100C_1v80 | 27.4113 |

## Devices (schematic netlist)

```
.subckt urow333__domor8_cd_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK VGND VNB VPB VPWR X
XMP VPWR CLK dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.875 nf=1 m=1
XMK1 VPWR X dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.525 nf=1 m=1
XMN0 dyn A0 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMN1 dyn A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMN2 dyn A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMN3 dyn A3 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMN4 dyn A4 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMN5 dyn A5 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMN6 dyn A6 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMN7 dyn A7 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMP2 VPWR CLK dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.875 nf=1 m=1
XMIP VPWR dyn X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.8 nf=1 m=1
XMIN X dyn VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
