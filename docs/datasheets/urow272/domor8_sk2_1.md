# urow272__domor8_sk2_1

![layout](img/domor8_sk2_1.svg) ![symbol](img/domor8_sk2_1.sym.svg)

Size 23.46 x 2.72 um (51 sites of urow272_site), area 63.8112 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A0 | input | signal | 1.55 |
| A1 | input | signal | 1.57 |
| A2 | input | signal | 1.57 |
| A3 | input | signal | 1.57 |
| A4 | input | signal | 1.57 |
| A5 | input | signal | 1.57 |
| A6 | input | signal | 1.57 |
| A7 | input | signal | 1.56 |
| CLK | input | clock | 2.78 |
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
| tt_025C_1v80 | X | CLK (rising_edge) | 2 | 142.8 | - | 48.64 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 10 | 190.4 | - | 49.42 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 40 | 354.8 | - | 56.29 | - |
| tt_025C_1v80 | X | CLK (falling_edge) | 2 | - | 200.0 | - | 67.29 |
| tt_025C_1v80 | X | CLK (falling_edge) | 10 | - | 223.3 | - | 67.06 |
| tt_025C_1v80 | X | CLK (falling_edge) | 40 | - | 279.6 | - | 67.02 |
| tt_025C_1v80 | X | A0 (combinational_rise) | 2 | 203.6 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 10 | 247.3 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 40 | 412.9 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 2 | 203.8 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 10 | 247.6 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 40 | 413.2 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 2 | 203.7 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 10 | 247.3 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 40 | 413.0 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 2 | 203.8 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 10 | 247.6 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 40 | 413.2 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 2 | 203.7 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 10 | 247.3 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 40 | 413.0 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 2 | 203.8 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 10 | 247.6 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 40 | 413.2 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 2 | 203.7 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 10 | 247.3 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 40 | 413.0 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 2 | 203.7 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 10 | 247.5 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 40 | 413.2 | - | - | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 2 | 504.7 | - | 50.18 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 10 | 598.7 | - | 51.36 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 40 | 920.2 | - | 56.95 | - |
| ss_100C_1v60 | X | CLK (falling_edge) | 2 | - | 299.3 | - | 52.93 |
| ss_100C_1v60 | X | CLK (falling_edge) | 10 | - | 332.3 | - | 52.98 |
| ss_100C_1v60 | X | CLK (falling_edge) | 40 | - | 418.3 | - | 53.50 |
| ss_100C_1v60 | X | A0 (combinational_rise) | 2 | 644.9 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 10 | 731.5 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 40 | 1054.3 | - | - | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 2 | 66.1 | - | 56.01 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 10 | 97.3 | - | 57.15 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 40 | 202.6 | - | 64.71 | - |
| ff_n40C_1v95 | X | CLK (falling_edge) | 2 | - | 146.5 | - | 79.13 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 10 | - | 164.9 | - | 77.26 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 40 | - | 205.9 | - | 76.92 |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 2 | 118.6 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 10 | 144.5 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 40 | 251.6 | - | - | - |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | A0 | setup_rising | CLK | - | 229.0 |
| tt_025C_1v80 | A0 | hold_rising | CLK | - | 108.0 |
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 208.4 | 188.4 |
| ss_100C_1v60 | A0 | setup_rising | CLK | - | 320.0 |
| ss_100C_1v60 | A0 | hold_rising | CLK | - | 426.0 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 626.0 | 260.3 |
| ff_n40C_1v95 | A0 | setup_rising | CLK | - | 180.6 |
| ff_n40C_1v95 | A0 | hold_rising | CLK | - | 59.0 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 125.5 | 149.6 |

A0's checks stand for all eight inputs (each drives the same PDN device).

## Keeper margins

Measured by `urowlift characterize` in each corner's session under the conditions of `char/domino/bench.py` (docs/domino.md): unity noise gain (UNG) = amplitude of a pulse on A0 (50 ps edges, 200 ps top, 0.2 ns into evaluate, A1..A7 low, 5 fF) at which the peak of X equals it; charge sharing: A0 evaluates in cycle 1, then a VDD/2 50 ps pulse on A0 in cycle 2: droop of the dynamic node and peak of X.

| corner | UNG (V) | dyn droop (mV) | X peak (mV) |
|---|---|---|---|
| tt_025C_1v80 | 1.6458 | 101.63 | 2.91 |
| ss_100C_1v60 | none below VDD | 38.04 | 3.93 |
| ff_n40C_1v95 | 1.5400 | 154.27 | 2.10 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.5302 |
| ss_100C_1v60 | 7.7506 |
| ff_n40C_1v95 | 0.5542 |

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
