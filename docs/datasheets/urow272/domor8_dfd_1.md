# urow272__domor8_dfd_1

![layout](img/domor8_dfd_1.svg) ![symbol](img/domor8_dfd_1.sym.svg)

Size 26.68 x 2.72 um (58 sites of urow272_site), area 72.5696 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A0 | input | signal | 1.91 |
| A1 | input | signal | 1.93 |
| A2 | input | signal | 1.93 |
| A3 | input | signal | 1.93 |
| A4 | input | signal | 1.93 |
| A5 | input | signal | 1.93 |
| A6 | input | signal | 1.93 |
| A7 | input | signal | 1.92 |
| CLK | input | clock | 2.79 |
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
| tt_025C_1v80 | X | CLK (rising_edge) | 2 | 147.2 | - | 56.43 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 10 | 199.8 | - | 59.16 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 40 | 390.8 | - | 73.88 | - |
| tt_025C_1v80 | X | CLK (falling_edge) | 2 | - | 212.0 | - | 70.91 |
| tt_025C_1v80 | X | CLK (falling_edge) | 10 | - | 233.9 | - | 70.56 |
| tt_025C_1v80 | X | CLK (falling_edge) | 40 | - | 292.8 | - | 70.72 |
| tt_025C_1v80 | X | A0 (combinational_rise) | 2 | 200.7 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 10 | 250.2 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 40 | 443.5 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 2 | 200.8 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 10 | 250.5 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 40 | 443.9 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 2 | 200.8 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 10 | 250.2 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 40 | 443.6 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 2 | 200.8 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 10 | 250.5 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 40 | 443.9 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 2 | 200.8 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 10 | 250.2 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 40 | 443.6 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 2 | 200.8 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 10 | 250.5 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 40 | 443.9 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 2 | 200.8 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 10 | 250.2 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 40 | 443.6 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 2 | 200.8 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 10 | 250.5 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 40 | 443.9 | - | - | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 2 | 626.5 | - | 70.81 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 10 | 744.0 | - | 75.33 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 40 | 1171.1 | - | 93.06 | - |
| ss_100C_1v60 | X | CLK (falling_edge) | 2 | - | 317.4 | - | 56.28 |
| ss_100C_1v60 | X | CLK (falling_edge) | 10 | - | 349.7 | - | 55.97 |
| ss_100C_1v60 | X | CLK (falling_edge) | 40 | - | 438.1 | - | 56.70 |
| ss_100C_1v60 | X | A0 (combinational_rise) | 2 | 750.2 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 10 | 861.4 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 40 | 1289.6 | - | - | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 2 | 68.3 | - | 63.83 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 10 | 101.7 | - | 67.61 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 40 | 219.4 | - | 82.30 | - |
| ff_n40C_1v95 | X | CLK (falling_edge) | 2 | - | 154.4 | - | 84.12 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 10 | - | 172.1 | - | 81.52 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 40 | - | 215.9 | - | 81.01 |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 2 | 116.1 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 10 | 144.2 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 40 | 265.0 | - | - | - |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | A0 | setup_rising | CLK | - | 247.2 |
| tt_025C_1v80 | A0 | hold_rising | CLK | - | 105.1 |
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 209.1 | 196.7 |
| ss_100C_1v60 | A0 | setup_rising | CLK | - | -271.9 |
| ss_100C_1v60 | A0 | hold_rising | CLK | - | 552.7 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 749.7 | 273.4 |
| ff_n40C_1v95 | A0 | setup_rising | CLK | - | 191.6 |
| ff_n40C_1v95 | A0 | hold_rising | CLK | - | 54.5 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 124.1 | 155.9 |

A0's checks stand for all eight inputs (each drives the same PDN device).

## Keeper margins

Measured by `urowlift characterize` in each corner's session under the conditions of `char/domino/bench.py` (docs/domino.md): unity noise gain (UNG) = amplitude of a pulse on A0 (50 ps edges, 200 ps top, 0.2 ns into evaluate, A1..A7 low, 5 fF) at which the peak of X equals it; charge sharing: A0 evaluates in cycle 1, then a VDD/2 50 ps pulse on A0 in cycle 2: droop of the dynamic node and peak of X.

| corner | UNG (V) | dyn droop (mV) | X peak (mV) |
|---|---|---|---|
| tt_025C_1v80 | 1.6463 | 106.37 | 2.80 |
| ss_100C_1v60 | none below VDD | 48.46 | 3.76 |
| ff_n40C_1v95 | 1.5880 | 151.13 | 2.05 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.5173 |
| ss_100C_1v60 | 7.7863 |
| ff_n40C_1v95 | 0.5320 |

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
