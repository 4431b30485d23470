# urow333__domor8_k3_1

![layout](img/domor8_k3_1.svg) ![symbol](img/domor8_k3_1.sym.svg)

Size 18.24 x 3.33 um (38 sites of urow333_site), area 60.7392 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A0 | input | signal | 2.06 |
| A1 | input | signal | 2.04 |
| A2 | input | signal | 2.05 |
| A3 | input | signal | 2.05 |
| A4 | input | signal | 2.05 |
| A5 | input | signal | 2.05 |
| A6 | input | signal | 2.05 |
| A7 | input | signal | 2.03 |
| CLK | input | clock | 1.59 |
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
| tt_025C_1v80 | X | CLK (rising_edge) | 2 | 70.4 | - | 33.26 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 10 | 119.9 | - | 34.88 | - |
| tt_025C_1v80 | X | CLK (rising_edge) | 40 | 286.8 | - | 39.99 | - |
| tt_025C_1v80 | X | CLK (falling_edge) | 2 | - | 161.4 | - | 41.56 |
| tt_025C_1v80 | X | CLK (falling_edge) | 10 | - | 193.7 | - | 41.11 |
| tt_025C_1v80 | X | CLK (falling_edge) | 40 | - | 287.9 | - | 42.00 |
| tt_025C_1v80 | X | A0 (combinational_rise) | 2 | 103.3 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 10 | 147.7 | - | - | - |
| tt_025C_1v80 | X | A0 (combinational_rise) | 40 | 308.9 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 2 | 103.4 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 10 | 147.7 | - | - | - |
| tt_025C_1v80 | X | A1 (combinational_rise) | 40 | 308.9 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 2 | 103.4 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 10 | 147.7 | - | - | - |
| tt_025C_1v80 | X | A2 (combinational_rise) | 40 | 308.9 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 2 | 103.4 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 10 | 147.7 | - | - | - |
| tt_025C_1v80 | X | A3 (combinational_rise) | 40 | 308.9 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 2 | 103.4 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 10 | 147.7 | - | - | - |
| tt_025C_1v80 | X | A4 (combinational_rise) | 40 | 308.9 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 2 | 103.4 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 10 | 147.7 | - | - | - |
| tt_025C_1v80 | X | A5 (combinational_rise) | 40 | 308.9 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 2 | 103.4 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 10 | 147.7 | - | - | - |
| tt_025C_1v80 | X | A6 (combinational_rise) | 40 | 308.9 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 2 | 103.4 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 10 | 147.8 | - | - | - |
| tt_025C_1v80 | X | A7 (combinational_rise) | 40 | 309.1 | - | - | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 2 | 116.3 | - | 24.28 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 10 | 190.4 | - | 25.78 | - |
| ss_100C_1v60 | X | CLK (rising_edge) | 40 | 461.5 | - | 30.28 | - |
| ss_100C_1v60 | X | CLK (falling_edge) | 2 | - | 231.3 | - | 33.87 |
| ss_100C_1v60 | X | CLK (falling_edge) | 10 | - | 278.2 | - | 34.28 |
| ss_100C_1v60 | X | CLK (falling_edge) | 40 | - | 418.8 | - | 35.12 |
| ss_100C_1v60 | X | A0 (combinational_rise) | 2 | 150.0 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 10 | 213.0 | - | - | - |
| ss_100C_1v60 | X | A0 (combinational_rise) | 40 | 457.6 | - | - | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 2 | 39.5 | - | 42.81 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 10 | 72.7 | - | 43.99 | - |
| ff_n40C_1v95 | X | CLK (rising_edge) | 40 | 186.9 | - | 49.27 | - |
| ff_n40C_1v95 | X | CLK (falling_edge) | 2 | - | 126.6 | - | 46.50 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 10 | - | 151.4 | - | 47.34 |
| ff_n40C_1v95 | X | CLK (falling_edge) | 40 | - | 221.6 | - | 48.16 |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 2 | 77.4 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 10 | 110.2 | - | - | - |
| ff_n40C_1v95 | X | A0 (combinational_rise) | 40 | 224.5 | - | - | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 2 | 63.6 | - | 36.05 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 10 | 101.5 | - | 37.12 | - |
| tt_100C_1v80 | X | CLK (rising_edge) | 40 | 224.8 | - | 41.68 | - |
| tt_100C_1v80 | X | CLK (falling_edge) | 2 | - | 159.1 | - | 42.84 |
| tt_100C_1v80 | X | CLK (falling_edge) | 10 | - | 193.2 | - | 43.13 |
| tt_100C_1v80 | X | CLK (falling_edge) | 40 | - | 296.0 | - | 43.76 |
| tt_100C_1v80 | X | A0 (combinational_rise) | 2 | 98.0 | - | - | - |
| tt_100C_1v80 | X | A0 (combinational_rise) | 10 | 132.9 | - | - | - |
| tt_100C_1v80 | X | A0 (combinational_rise) | 40 | 253.2 | - | - | - |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | A0 | setup_rising | CLK | - | -52.1 |
| tt_025C_1v80 | A0 | hold_rising | CLK | - | 76.0 |
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 140.8 | 263.2 |
| ss_100C_1v60 | A0 | setup_rising | CLK | - | 313.3 |
| ss_100C_1v60 | A0 | hold_rising | CLK | - | 120.2 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 222.6 | 368.1 |
| ff_n40C_1v95 | A0 | setup_rising | CLK | - | 184.7 |
| ff_n40C_1v95 | A0 | hold_rising | CLK | - | 53.3 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 99.6 | 212.5 |
| tt_100C_1v80 | A0 | setup_rising | CLK | - | 225.7 |
| tt_100C_1v80 | A0 | hold_rising | CLK | - | 76.8 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | 120.3 | 271.0 |

A0's checks stand for all eight inputs (each drives the same kind of PDN device).

## Keeper margins

Measured by `urowlift characterize` in each corner's session under the conditions of `char/domino/bench.py` (docs/domino.md): unity noise gain (UNG) = amplitude of a pulse on A0 (50 ps edges, 200 ps top, 0.2 ns into evaluate, A1..A7 low, 5 fF) at which the peak of X equals it; charge sharing: A0 evaluates in cycle 1, then a VDD/2 50 ps pulse on A0 in cycle 2: droop of the dynamic node and peak of X.

| corner | UNG (V) | dyn droop (mV) | X peak (mV) |
|---|---|---|---|
| tt_025C_1v80 | 1.3890 | 223.44 | 4.11 |
| ss_100C_1v60 | 1.3392 | 75.58 | 5.24 |
| ff_n40C_1v95 | 1.4303 | 385.25 | 3.20 |
| tt_100C_1v80 | 1.3462 | 231.69 | 5.05 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.1851 |
| ss_100C_1v60 | 5.9882 |
| ff_n40C_1v95 | 0.4134 |
| tt_100C_1v80 | 43.7023 |

## Devices (schematic netlist)

```
.subckt urow333__domor8_k3_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK VGND VNB VPB VPWR X
XMP VPWR CLK dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.875 nf=1 m=1
XMK1 k1 X dyn VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.525 nf=1 m=1
XMK2 k2 VGND k1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.525 nf=1 m=1
XMK3 VPWR VGND k2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.525 nf=1 m=1
XMN0 dyn A0 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN1 dyn A1 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN2 dyn A2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN3 dyn A3 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN4 dyn A4 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN5 dyn A5 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN6 dyn A6 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN7 dyn A7 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMIP VPWR dyn X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=3.19 nf=1 m=1
XMIN X dyn VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMDN1 foot foot VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=19.5 nf=1 m=1
XMDN2 foot X VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
