# urow333__domor8_sk2_1

![layout](img/domor8_sk2_1.svg) ![symbol](img/domor8_sk2_1.sym.svg)

Size 24.48 x 3.33 um (51 sites of urow333_site), area 81.5184 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A0 | input | signal | 2.32 |
| A1 | input | signal | 2.28 |
| A2 | input | signal | 2.28 |
| A3 | input | signal | 2.28 |
| A4 | input | signal | 2.28 |
| A5 | input | signal | 2.28 |
| A6 | input | signal | 2.28 |
| A7 | input | signal | 2.26 |
| CLK | input | clock | 3.58 |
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
| tt_025C_1v80 | X | CLK (rising_edge) | 2 | 112.2 | - | 58.74 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 10 | 150.2 | - | 60.65 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 40 | 276.9 | - | 66.63 | - |
| tt_025C_1v80 | X | CLK (falling_edge) | 2 | - | 205.3 | - | 92.45 |
| tt_025C_1v80 | X | CLK (falling_edge) | 10 | - | 222.8 | - | 92.05 |
| tt_025C_1v80 | X | CLK (falling_edge) | 40 | - | 264.9 | - | 91.05 |
| tt_025C_1v80 | X | A0 (combinational_rise) | 2 | 179.1 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 10 | 211.9 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 40 | 338.7 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 2 | 180.0 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 10 | 213.6 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 40 | 339.8 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 2 | 179.2 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 10 | 212.0 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 40 | 338.7 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 2 | 180.0 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 10 | 213.6 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 40 | 339.8 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 2 | 179.2 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 10 | 212.0 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 40 | 338.7 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 2 | 180.0 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 10 | 213.6 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 40 | 339.8 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 2 | 179.2 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 10 | 212.0 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 40 | 338.7 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 2 | 179.9 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 10 | 213.6 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 40 | 339.8 | - | - | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 2 | 335.1 | - | 54.73 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 10 | 404.1 | - | 56.35 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 40 | 641.3 | - | 62.15 | - |
| ss_100C_1v60 | X | CLK (falling_edge) | 2 | - | 299.8 | - | 72.75 |
| ss_100C_1v60 | X | CLK (falling_edge) | 10 | - | 323.7 | - | 72.88 |
| ss_100C_1v60 | X | CLK (falling_edge) | 40 | - | 386.0 | - | 72.93 |
| ss_100C_1v60 | X | A0 (combinational_rise) | 2 | 462.0 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 10 | 522.8 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 40 | 760.1 | - | - | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 2 | 50.6 | - | 68.00 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 10 | 74.2 | - | 69.75 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 40 | 154.3 | - | 75.29 | - |
| ff_n40C_1v95 | X | CLK (falling_edge) | 2 | - | 161.5 | - | 110.11 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 10 | - | 171.9 | - | 107.04 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 40 | - | 208.4 | - | 104.02 |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 2 | 108.3 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 10 | 128.0 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 40 | 209.4 | - | - | - |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | A0 | setup_rising | CLK | - | 233.1 |
| tt_025C_1v80 | A0 | hold_rising | CLK | - | 87.3 |
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 176.6 | 194.6 |
| ss_100C_1v60 | A0 | setup_rising | CLK | - | 321.7 |
| ss_100C_1v60 | A0 | hold_rising | CLK | - | 265.7 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 434.5 | 263.7 |
| ff_n40C_1v95 | A0 | setup_rising | CLK | - | 196.8 |
| ff_n40C_1v95 | A0 | hold_rising | CLK | - | 50.1 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 106.1 | 162.8 |

A0's checks stand for all eight inputs (each drives the same PDN device).

## Keeper margins

Measured by `urowlift characterize` in each corner's session under the conditions of `char/domino/bench.py` (docs/domino.md): unity noise gain (UNG) = amplitude of a pulse on A0 (50 ps edges, 200 ps top, 0.2 ns into evaluate, A1..A7 low, 5 fF) at which the peak of X equals it; charge sharing: A0 evaluates in cycle 1, then a VDD/2 50 ps pulse on A0 in cycle 2: droop of the dynamic node and peak of X.

| corner | UNG (V) | dyn droop (mV) | X peak (mV) |
|---|---|---|---|
| tt_025C_1v80 | 1.5947 | 115.51 | 2.20 |
| ss_100C_1v60 | none below VDD | 47.99 | 3.03 |
| ff_n40C_1v95 | 1.4916 | 171.41 | 1.71 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.8146 |
| ss_100C_1v60 | 8.8707 |
| ff_n40C_1v95 | 0.6431 |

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
