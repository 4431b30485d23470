# urow333__domor8_cd_1

![layout](img/domor8_cd_1.svg) ![symbol](img/domor8_cd_1.sym.svg)

Size 8.16 x 3.33 um (17 sites of urow333_site), area 27.1728 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A0 | input | signal | 1.64 |
| A1 | input | signal | 1.68 |
| A2 | input | signal | 1.68 |
| A3 | input | signal | 1.68 |
| A4 | input | signal | 1.68 |
| A5 | input | signal | 1.68 |
| A6 | input | signal | 1.68 |
| A7 | input | signal | 1.67 |
| CLK | input | clock | 2.83 |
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
| tt_025C_1v80 | X | CLK (rising_edge) | 2 | 52.6 | - | 27.42 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 10 | 112.7 | - | 32.91 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 40 | 331.4 | - | 52.04 | - |
| tt_025C_1v80 | X | CLK (falling_edge) | 2 | - | 72.1 | - | 32.86 |
| tt_025C_1v80 | X | CLK (falling_edge) | 10 | - | 99.0 | - | 32.98 |
| tt_025C_1v80 | X | CLK (falling_edge) | 40 | - | 185.1 | - | 32.28 |
| tt_025C_1v80 | X | A0 (combinational_rise) | 2 | 92.9 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 10 | 153.4 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 40 | 371.9 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 2 | 92.9 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 10 | 153.5 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 40 | 371.9 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 2 | 92.9 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 10 | 153.5 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 40 | 371.9 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 2 | 92.9 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 10 | 153.5 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 40 | 371.9 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 2 | 92.9 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 10 | 153.5 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 40 | 371.9 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 2 | 92.9 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 10 | 153.5 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 40 | 371.9 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 2 | 92.9 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 10 | 153.5 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 40 | 371.9 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 2 | 93.0 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 10 | 153.5 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 40 | 372.0 | - | - | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 2 | 95.6 | - | 18.76 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 10 | 177.6 | - | 23.33 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 40 | 470.7 | - | 37.92 | - |
| ss_100C_1v60 | X | CLK (falling_edge) | 2 | - | 100.6 | - | 26.66 |
| ss_100C_1v60 | X | CLK (falling_edge) | 10 | - | 140.3 | - | 26.79 |
| ss_100C_1v60 | X | CLK (falling_edge) | 40 | - | 270.7 | - | 26.03 |
| ss_100C_1v60 | X | A0 (combinational_rise) | 2 | 136.5 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 10 | 218.7 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 40 | 512.0 | - | - | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 2 | 30.1 | - | 38.01 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 10 | 79.2 | - | 45.60 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 40 | 260.0 | - | 70.74 | - |
| ff_n40C_1v95 | X | CLK (falling_edge) | 2 | - | 57.2 | - | 37.79 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 10 | - | 77.5 | - | 37.99 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 40 | - | 140.7 | - | 38.31 |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 2 | 70.2 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 10 | 119.7 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 40 | 300.3 | - | - | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 2 | 59.6 | - | 29.70 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 10 | 117.3 | - | 36.41 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 40 | 325.3 | - | 58.36 | - |
| tt_100C_1v80 | X | CLK (falling_edge) | 2 | - | 70.4 | - | 32.31 |
| tt_100C_1v80 | X | CLK (falling_edge) | 10 | - | 99.6 | - | 34.06 |
| tt_100C_1v80 | X | CLK (falling_edge) | 40 | - | 195.1 | - | 34.37 |
| tt_100C_1v80 | X | A0 (combinational_rise) | 2 | 95.3 | - | - | - |
| tt_100C_1v80 | X | A0 (combinational_rise) | 10 | 153.6 | - | - | - |
| tt_100C_1v80 | X | A0 (combinational_rise) | 40 | 361.7 | - | - | - |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | A0 | setup_rising | CLK | - | 114.6 |
| tt_025C_1v80 | A0 | hold_rising | CLK | - | 76.8 |
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 128.1 | 75.4 |
| ss_100C_1v60 | A0 | setup_rising | CLK | - | 85.3 |
| ss_100C_1v60 | A0 | hold_rising | CLK | - | 115.5 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 180.6 | 87.8 |
| ff_n40C_1v95 | A0 | setup_rising | CLK | - | 95.6 |
| ff_n40C_1v95 | A0 | hold_rising | CLK | - | 59.4 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 99.3 | 69.7 |
| tt_100C_1v80 | A0 | setup_rising | CLK | - | -20.4 |
| tt_100C_1v80 | A0 | hold_rising | CLK | - | 86.4 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | 211.4 | 73.2 |

A0's checks stand for all eight inputs (each drives the same PDN device).

## Keeper margins

Measured by `urowlift characterize` in each corner's session under the conditions of `char/domino/bench.py` (docs/domino.md): unity noise gain (UNG) = amplitude of a pulse on A0 (50 ps edges, 200 ps top, 0.2 ns into evaluate, A1..A7 low, 5 fF) at which the peak of X equals it; charge sharing: A0 evaluates in cycle 1, then a VDD/2 50 ps pulse on A0 in cycle 2: droop of the dynamic node and peak of X.

| corner | UNG (V) | dyn droop (mV) | X peak (mV) |
|---|---|---|---|
| tt_025C_1v80 | 1.0948 | 275.49 | 4.40 |
| ss_100C_1v60 | 1.1674 | 81.91 | 6.09 |
| ff_n40C_1v95 | 1.0658 | 528.80 | 7.09 |
| tt_100C_1v80 | 1.1248 | 272.99 | 5.16 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.7397 |
| ss_100C_1v60 | 3.9289 |
| ff_n40C_1v95 | 0.2482 |
| tt_100C_1v80 | 27.4091 |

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
