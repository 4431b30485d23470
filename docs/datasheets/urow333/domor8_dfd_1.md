# urow333__domor8_dfd_1

![layout](img/domor8_dfd_1.svg) ![symbol](img/domor8_dfd_1.sym.svg)

Size 27.84 x 3.33 um (58 sites of urow333_site), area 92.7072 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A0 | input | signal | 2.86 |
| A1 | input | signal | 2.82 |
| A2 | input | signal | 2.82 |
| A3 | input | signal | 2.82 |
| A4 | input | signal | 2.82 |
| A5 | input | signal | 2.82 |
| A6 | input | signal | 2.82 |
| A7 | input | signal | 2.81 |
| CLK | input | clock | 3.59 |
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
| tt_025C_1v80 | X | CLK (rising_edge) | 2 | 120.0 | - | 68.19 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 10 | 161.7 | - | 72.09 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 40 | 306.3 | - | 85.75 | - |
| tt_025C_1v80 | X | CLK (falling_edge) | 2 | - | 220.6 | - | 98.38 |
| tt_025C_1v80 | X | CLK (falling_edge) | 10 | - | 234.7 | - | 97.66 |
| tt_025C_1v80 | X | CLK (falling_edge) | 40 | - | 281.6 | - | 97.44 |
| tt_025C_1v80 | X | A0 (combinational_rise) | 2 | 179.8 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 10 | 216.5 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 40 | 362.3 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 2 | 180.3 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 10 | 217.4 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 40 | 362.9 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 2 | 179.9 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 10 | 216.5 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 40 | 362.4 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 2 | 180.3 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 10 | 217.4 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 40 | 362.9 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 2 | 179.9 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 10 | 216.5 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 40 | 362.4 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 2 | 180.3 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 10 | 217.4 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 40 | 362.9 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 2 | 179.9 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 10 | 216.5 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 40 | 362.4 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 2 | 180.2 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 10 | 217.4 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 40 | 362.9 | - | - | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 2 | 390.7 | - | 71.32 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 10 | 471.6 | - | 75.34 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 40 | 766.5 | - | 90.85 | - |
| ss_100C_1v60 | X | CLK (falling_edge) | 2 | - | 323.0 | - | 78.66 |
| ss_100C_1v60 | X | CLK (falling_edge) | 10 | - | 345.3 | - | 78.23 |
| ss_100C_1v60 | X | CLK (falling_edge) | 40 | - | 410.9 | - | 78.30 |
| ss_100C_1v60 | X | A0 (combinational_rise) | 2 | 505.2 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 10 | 579.0 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 40 | 875.2 | - | - | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 2 | 53.5 | - | 77.38 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 10 | 79.6 | - | 81.04 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 40 | 168.6 | - | 93.14 | - |
| ff_n40C_1v95 | X | CLK (falling_edge) | 2 | - | 171.4 | - | 116.98 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 10 | - | 182.0 | - | 113.85 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 40 | - | 217.9 | - | 111.54 |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 2 | 107.8 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 10 | 129.5 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 40 | 220.3 | - | - | - |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | A0 | setup_rising | CLK | - | 255.6 |
| tt_025C_1v80 | A0 | hold_rising | CLK | - | 84.1 |
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 177.3 | 205.6 |
| ss_100C_1v60 | A0 | setup_rising | CLK | - | 349.7 |
| ss_100C_1v60 | A0 | hold_rising | CLK | - | 315.5 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 484.2 | 281.0 |
| ff_n40C_1v95 | A0 | setup_rising | CLK | - | 209.9 |
| ff_n40C_1v95 | A0 | hold_rising | CLK | - | 46.5 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 105.4 | 171.1 |

A0's checks stand for all eight inputs (each drives the same PDN device).

## Keeper margins

Measured by `urowlift characterize` in each corner's session under the conditions of `char/domino/bench.py` (docs/domino.md): unity noise gain (UNG) = amplitude of a pulse on A0 (50 ps edges, 200 ps top, 0.2 ns into evaluate, A1..A7 low, 5 fF) at which the peak of X equals it; charge sharing: A0 evaluates in cycle 1, then a VDD/2 50 ps pulse on A0 in cycle 2: droop of the dynamic node and peak of X.

| corner | UNG (V) | dyn droop (mV) | X peak (mV) |
|---|---|---|---|
| tt_025C_1v80 | 1.5958 | 117.99 | 2.11 |
| ss_100C_1v60 | none below VDD | 57.23 | 2.91 |
| ff_n40C_1v95 | 1.5390 | 163.33 | 1.66 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.8052 |
| ss_100C_1v60 | 8.9414 |
| ff_n40C_1v95 | 0.6215 |

## Devices (schematic netlist)

```
.subckt urow333__domor8_dfd_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK VGND VNB VPB VPWR X
XMP VPWR CLK dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.69 nf=1 m=1
XMK1 VPWR X dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.525 nf=1 m=1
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
XM1 foot foot VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=31.2 nf=1 m=1
XM2 dyn foot VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.95 nf=1 m=1
XM3 foot CLKB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XM4 foot X VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
