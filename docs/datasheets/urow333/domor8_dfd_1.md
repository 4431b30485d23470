# urow333__domor8_dfd_1

![layout](img/domor8_dfd_1.svg) ![symbol](img/domor8_dfd_1.sym.svg)

Size 27.84 x 3.33 um (58 sites of urow333_site), area 92.7072 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A0 | input | signal | 2.04 |
| A1 | input | signal | 2.07 |
| A2 | input | signal | 2.07 |
| A3 | input | signal | 2.07 |
| A4 | input | signal | 2.07 |
| A5 | input | signal | 2.07 |
| A6 | input | signal | 2.07 |
| A7 | input | signal | 2.04 |
| CLK | input | clock | 5.98 |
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
| tt_025C_1v80 | X | CLK (rising_edge) | 2 | 52.9 | - | 47.48 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 10 | 78.3 | - | 49.78 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 40 | 182.1 | - | 58.38 | - |
| tt_025C_1v80 | X | CLK (falling_edge) | 2 | - | 114.2 | - | 67.62 |
| tt_025C_1v80 | X | CLK (falling_edge) | 10 | - | 141.7 | - | 66.05 |
| tt_025C_1v80 | X | CLK (falling_edge) | 40 | - | 230.7 | - | 70.14 |
| tt_025C_1v80 | X | A0 (combinational_rise) | 2 | 99.9 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 10 | 132.9 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 40 | 271.9 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 2 | 100.0 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 10 | 133.1 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 40 | 272.1 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 2 | 100.0 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 10 | 133.1 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 40 | 272.1 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 2 | 100.0 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 10 | 133.1 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 40 | 272.1 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 2 | 100.0 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 10 | 133.1 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 40 | 272.1 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 2 | 100.0 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 10 | 133.1 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 40 | 272.1 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 2 | 100.0 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 10 | 133.1 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 40 | 272.1 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 2 | 100.0 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 10 | 133.0 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 40 | 272.1 | - | - | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 2 | 99.4 | - | 34.67 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 10 | 140.6 | - | 37.18 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 40 | 310.2 | - | 44.58 | - |
| ss_100C_1v60 | X | CLK (falling_edge) | 2 | - | 163.6 | - | 54.04 |
| ss_100C_1v60 | X | CLK (falling_edge) | 10 | - | 204.6 | - | 56.21 |
| ss_100C_1v60 | X | CLK (falling_edge) | 40 | - | 339.1 | - | 55.95 |
| ss_100C_1v60 | X | A0 (combinational_rise) | 2 | 147.1 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 10 | 195.6 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 40 | 404.4 | - | - | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 2 | 29.9 | - | 62.74 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 10 | 48.5 | - | 65.42 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 40 | 124.2 | - | 75.03 | - |
| ff_n40C_1v95 | X | CLK (falling_edge) | 2 | - | 86.4 | - | 77.56 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 10 | - | 106.8 | - | 78.33 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 40 | - | 171.9 | - | 78.32 |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 2 | 75.9 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 10 | 101.7 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 40 | 204.9 | - | - | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 2 | 59.1 | - | 50.39 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 10 | 84.4 | - | 53.08 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 40 | 181.6 | - | 62.83 | - |
| tt_100C_1v80 | X | CLK (falling_edge) | 2 | - | 113.6 | - | 70.93 |
| tt_100C_1v80 | X | CLK (falling_edge) | 10 | - | 143.5 | - | 69.72 |
| tt_100C_1v80 | X | CLK (falling_edge) | 40 | - | 242.0 | - | 73.72 |
| tt_100C_1v80 | X | A0 (combinational_rise) | 2 | 97.9 | - | - | - |
| tt_100C_1v80 | X | A0 (combinational_rise) | 10 | 126.6 | - | - | - |
| tt_100C_1v80 | X | A0 (combinational_rise) | 40 | 235.3 | - | - | - |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | A0 | setup_rising | CLK | - | -24.0 |
| tt_025C_1v80 | A0 | hold_rising | CLK | - | 69.7 |
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 132.2 | 96.2 |
| ss_100C_1v60 | A0 | setup_rising | CLK | - | -65.2 |
| ss_100C_1v60 | A0 | hold_rising | CLK | - | 112.4 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 228.4 | 118.3 |
| ff_n40C_1v95 | A0 | setup_rising | CLK | - | 1.1 |
| ff_n40C_1v95 | A0 | hold_rising | CLK | - | 51.0 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 87.6 | 83.6 |
| tt_100C_1v80 | A0 | setup_rising | CLK | - | -34.8 |
| tt_100C_1v80 | A0 | hold_rising | CLK | - | 78.1 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | 158.9 | 94.8 |

A0's checks stand for all eight inputs (each drives the same PDN device).

## Keeper margins

Measured by `urowlift characterize` in each corner's session under the conditions of `char/domino/bench.py` (docs/domino.md): unity noise gain (UNG) = amplitude of a pulse on A0 (50 ps edges, 200 ps top, 0.2 ns into evaluate, A1..A7 low, 5 fF) at which the peak of X equals it; charge sharing: A0 evaluates in cycle 1, then a VDD/2 50 ps pulse on A0 in cycle 2: droop of the dynamic node and peak of X.

| corner | UNG (V) | dyn droop (mV) | X peak (mV) |
|---|---|---|---|
| tt_025C_1v80 | 1.3949 | 220.30 | 6.92 |
| ss_100C_1v60 | 1.3422 | 79.72 | 9.03 |
| ff_n40C_1v95 | 1.4386 | 371.75 | 5.36 |
| tt_100C_1v80 | 1.3842 | 221.87 | 8.00 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.5343 |
| ss_100C_1v60 | 8.2679 |
| ff_n40C_1v95 | 0.4922 |
| tt_100C_1v80 | 60.5271 |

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
