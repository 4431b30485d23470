# urow333__domor8_sk2_1

![layout](img/domor8_sk2_1.svg) ![symbol](img/domor8_sk2_1.sym.svg)

Size 22.56 x 3.33 um (47 sites of urow333_site), area 75.1248 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A0 | input | signal | 1.99 |
| A1 | input | signal | 1.96 |
| A2 | input | signal | 1.96 |
| A3 | input | signal | 1.96 |
| A4 | input | signal | 1.96 |
| A5 | input | signal | 1.96 |
| A6 | input | signal | 1.96 |
| A7 | input | signal | 1.94 |
| CLK | input | clock | 6.01 |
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
| tt_025C_1v80 | X | CLK (rising_edge) | 2 | 49.0 | - | 42.66 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 10 | 73.1 | - | 43.90 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 40 | 165.1 | - | 48.11 | - |
| tt_025C_1v80 | X | CLK (falling_edge) | 2 | - | 114.4 | - | 65.56 |
| tt_025C_1v80 | X | CLK (falling_edge) | 10 | - | 142.1 | - | 64.19 |
| tt_025C_1v80 | X | CLK (falling_edge) | 40 | - | 231.0 | - | 68.55 |
| tt_025C_1v80 | X | A0 (combinational_rise) | 2 | 102.4 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 10 | 137.7 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 40 | 272.2 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 2 | 102.5 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 10 | 137.7 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 40 | 272.2 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 2 | 102.5 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 10 | 137.7 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 40 | 272.2 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 2 | 102.5 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 10 | 137.7 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 40 | 272.2 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 2 | 102.5 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 10 | 137.7 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 40 | 272.2 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 2 | 102.5 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 10 | 137.7 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 40 | 272.2 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 2 | 102.5 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 10 | 137.7 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 40 | 272.2 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 2 | 102.5 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 10 | 137.7 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 40 | 272.2 | - | - | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 2 | 94.0 | - | 30.35 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 10 | 133.2 | - | 32.05 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 40 | 281.3 | - | 35.67 | - |
| ss_100C_1v60 | X | CLK (falling_edge) | 2 | - | 164.1 | - | 54.97 |
| ss_100C_1v60 | X | CLK (falling_edge) | 10 | - | 205.2 | - | 56.74 |
| ss_100C_1v60 | X | CLK (falling_edge) | 40 | - | 339.8 | - | 56.92 |
| ss_100C_1v60 | X | A0 (combinational_rise) | 2 | 150.6 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 10 | 201.6 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 40 | 399.3 | - | - | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 2 | 26.6 | - | 56.95 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 10 | 44.1 | - | 58.73 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 40 | 110.8 | - | 63.54 | - |
| ff_n40C_1v95 | X | CLK (falling_edge) | 2 | - | 86.5 | - | 75.30 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 10 | - | 106.9 | - | 74.94 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 40 | - | 172.1 | - | 82.23 |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 2 | 77.5 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 10 | 104.5 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 40 | 202.7 | - | - | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 2 | 54.8 | - | 45.29 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 10 | 78.6 | - | 46.80 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 40 | 165.4 | - | 51.52 | - |
| tt_100C_1v80 | X | CLK (falling_edge) | 2 | - | 113.8 | - | 68.86 |
| tt_100C_1v80 | X | CLK (falling_edge) | 10 | - | 143.8 | - | 73.48 |
| tt_100C_1v80 | X | CLK (falling_edge) | 40 | - | 242.2 | - | 70.45 |
| tt_100C_1v80 | X | A0 (combinational_rise) | 2 | 98.8 | - | - | - |
| tt_100C_1v80 | X | A0 (combinational_rise) | 10 | 128.1 | - | - | - |
| tt_100C_1v80 | X | A0 (combinational_rise) | 40 | 230.8 | - | - | - |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | A0 | setup_rising | CLK | - | -4.0 |
| tt_025C_1v80 | A0 | hold_rising | CLK | - | 62.5 |
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 130.5 | 211.3 |
| ss_100C_1v60 | A0 | setup_rising | CLK | - | 210.9 |
| ss_100C_1v60 | A0 | hold_rising | CLK | - | 100.2 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 227.5 | 296.9 |
| ff_n40C_1v95 | A0 | setup_rising | CLK | - | 122.6 |
| ff_n40C_1v95 | A0 | hold_rising | CLK | - | 46.0 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 85.3 | 167.3 |
| tt_100C_1v80 | A0 | setup_rising | CLK | - | -15.7 |
| tt_100C_1v80 | A0 | hold_rising | CLK | - | 70.5 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | 156.6 | 221.8 |

A0's checks stand for all eight inputs (each drives the same kind of PDN device).

## Keeper margins

Measured by `urowlift characterize` in each corner's session under the conditions of `char/domino/bench.py` (docs/domino.md): unity noise gain (UNG) = amplitude of a pulse on A0 (50 ps edges, 200 ps top, 0.2 ns into evaluate, A1..A7 low, 5 fF) at which the peak of X equals it; charge sharing: A0 evaluates in cycle 1, then a VDD/2 50 ps pulse on A0 in cycle 2: droop of the dynamic node and peak of X.

| corner | UNG (V) | dyn droop (mV) | X peak (mV) |
|---|---|---|---|
| tt_025C_1v80 | 1.3829 | 217.51 | 7.06 |
| ss_100C_1v60 | 1.3371 | 71.89 | 9.23 |
| ff_n40C_1v95 | 1.4061 | 382.29 | 5.51 |
| tt_100C_1v80 | 1.3334 | 219.58 | 8.15 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.5699 |
| ss_100C_1v60 | 8.2961 |
| ff_n40C_1v95 | 0.5340 |
| tt_100C_1v80 | 60.5622 |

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
