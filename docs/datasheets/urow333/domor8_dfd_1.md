# urow333__domor8_dfd_1

![layout](img/domor8_dfd_1.svg) ![symbol](img/domor8_dfd_1.sym.svg)

Size 22.56 x 3.33 um (47 sites of urow333_site), area 75.1248 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A0 | input | signal | 1.75 |
| A1 | input | signal | 1.74 |
| A2 | input | signal | 1.74 |
| A3 | input | signal | 1.74 |
| A4 | input | signal | 1.74 |
| A5 | input | signal | 1.74 |
| A6 | input | signal | 1.74 |
| A7 | input | signal | 1.72 |
| CLK | input | clock | 6.07 |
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
| tt_025C_1v80 | X | CLK (rising_edge) | 2 | 53.2 | - | 43.72 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 10 | 76.5 | - | 44.61 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 40 | 164.0 | - | 47.43 | - |
| tt_025C_1v80 | X | CLK (falling_edge) | 2 | - | 118.7 | - | 70.25 |
| tt_025C_1v80 | X | CLK (falling_edge) | 10 | - | 145.8 | - | 69.52 |
| tt_025C_1v80 | X | CLK (falling_edge) | 40 | - | 234.6 | - | 70.08 |
| tt_025C_1v80 | X | A0 (combinational_rise) | 2 | 107.7 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 10 | 141.5 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 40 | 267.3 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 2 | 107.7 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 10 | 141.5 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 40 | 267.3 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 2 | 107.7 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 10 | 141.5 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 40 | 267.3 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 2 | 107.7 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 10 | 141.5 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 40 | 267.3 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 2 | 107.7 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 10 | 141.5 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 40 | 267.3 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 2 | 107.7 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 10 | 141.5 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 40 | 267.3 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 2 | 107.7 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 10 | 141.5 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 40 | 267.3 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 2 | 107.7 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 10 | 141.5 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 40 | 267.3 | - | - | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 2 | 101.6 | - | 31.76 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 10 | 139.3 | - | 32.67 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 40 | 279.1 | - | 35.18 | - |
| ss_100C_1v60 | X | CLK (falling_edge) | 2 | - | 170.7 | - | 57.51 |
| ss_100C_1v60 | X | CLK (falling_edge) | 10 | - | 211.3 | - | 60.29 |
| ss_100C_1v60 | X | CLK (falling_edge) | 40 | - | 345.7 | - | 59.11 |
| ss_100C_1v60 | X | A0 (combinational_rise) | 2 | 159.1 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 10 | 207.6 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 40 | 389.9 | - | - | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 2 | 29.2 | - | 57.78 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 10 | 46.2 | - | 58.33 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 40 | 109.6 | - | 61.38 | - |
| ff_n40C_1v95 | X | CLK (falling_edge) | 2 | - | 89.4 | - | 81.91 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 10 | - | 109.5 | - | 85.38 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 40 | - | 174.5 | - | 81.50 |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 2 | 80.9 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 10 | 106.8 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 40 | 200.0 | - | - | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 2 | 59.0 | - | 45.94 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 10 | 82.0 | - | 46.96 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 40 | 165.0 | - | 50.39 | - |
| tt_100C_1v80 | X | CLK (falling_edge) | 2 | - | 118.6 | - | 73.04 |
| tt_100C_1v80 | X | CLK (falling_edge) | 10 | - | 148.1 | - | 73.53 |
| tt_100C_1v80 | X | CLK (falling_edge) | 40 | - | 246.5 | - | 73.21 |
| tt_100C_1v80 | X | A0 (combinational_rise) | 2 | 103.4 | - | - | - |
| tt_100C_1v80 | X | A0 (combinational_rise) | 10 | 131.4 | - | - | - |
| tt_100C_1v80 | X | A0 (combinational_rise) | 40 | 229.3 | - | - | - |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | A0 | setup_rising | CLK | - | -0.7 |
| tt_025C_1v80 | A0 | hold_rising | CLK | - | 62.7 |
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 130.8 | 220.2 |
| ss_100C_1v60 | A0 | setup_rising | CLK | - | 223.5 |
| ss_100C_1v60 | A0 | hold_rising | CLK | - | 101.4 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 236.0 | 310.2 |
| ff_n40C_1v95 | A0 | setup_rising | CLK | - | 127.9 |
| ff_n40C_1v95 | A0 | hold_rising | CLK | - | 45.7 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 87.1 | 172.1 |
| tt_100C_1v80 | A0 | setup_rising | CLK | - | -14.7 |
| tt_100C_1v80 | A0 | hold_rising | CLK | - | 70.9 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | 161.6 | 231.2 |

A0's checks stand for all eight inputs (each drives the same kind of PDN device).

## Keeper margins

Measured by `urowlift characterize` in each corner's session under the conditions of `char/domino/bench.py` (docs/domino.md): unity noise gain (UNG) = amplitude of a pulse on A0 (50 ps edges, 200 ps top, 0.2 ns into evaluate, A1..A7 low, 5 fF) at which the peak of X equals it; charge sharing: A0 evaluates in cycle 1, then a VDD/2 50 ps pulse on A0 in cycle 2: droop of the dynamic node and peak of X.

| corner | UNG (V) | dyn droop (mV) | X peak (mV) |
|---|---|---|---|
| tt_025C_1v80 | 1.3369 | 217.07 | 7.86 |
| ss_100C_1v60 | 1.2925 | 72.64 | 10.16 |
| ff_n40C_1v95 | 1.3492 | 382.49 | 6.19 |
| tt_100C_1v80 | 1.2895 | 219.33 | 8.94 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.5077 |
| ss_100C_1v60 | 7.9185 |
| ff_n40C_1v95 | 0.5053 |
| tt_100C_1v80 | 58.1473 |

## Devices (schematic netlist)

```
.subckt urow333__domor8_dfd_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK VGND VNB VPB VPWR X
XMP VPWR CLK dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.69 nf=1 m=1
XMK1 VPWR X dyn VPB sky130_fd_pr__pfet_01v8 L=0.35 W=0.525 nf=1 m=1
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
XM1 foot foot VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=23.4 nf=1 m=1
XM2 dyn foot VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.95 nf=1 m=1
XM3 foot CLKB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XM4 foot X VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
