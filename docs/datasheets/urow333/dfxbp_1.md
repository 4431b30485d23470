# urow333__dfxbp_1

![layout](img/dfxbp_1.svg) ![symbol](img/dfxbp_1.sym.svg)

Size 11.52 x 3.33 um (24 sites of urow333_site), area 38.3616 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| CLK | input | clock | 11.91 |
| D | input | signal | 9.98 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Q | output | signal |  |
| Q_N | output | signal |  |

## Function

A D flip-flop: Q takes D at each rising edge of CLK and holds it otherwise.

- Liberty: `ff (IQ, IQ_N)`, clocked_on `CLK`, next_state `D`
- Q = IQ
- Q_N = IQ_N

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded); `-` where the arc has no such edge.

| corner | output | arc | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | Q | CLK (rising_edge) | 2 | 103.1 | 126.2 | 29.52 | 33.52 |
| tt_025C_1v80 | Q | CLK (rising_edge) | 10 | 130.4 | 149.9 | 30.87 | 35.00 |
| tt_025C_1v80 | Q | CLK (rising_edge) | 40 | 223.7 | 209.6 | 31.19 | 34.38 |
| tt_025C_1v80 | Q_N | CLK (rising_edge) | 2 | 170.0 | 128.3 | - | - |
| tt_025C_1v80 | Q_N | CLK (rising_edge) | 10 | 250.6 | 192.9 | - | - |
| tt_025C_1v80 | Q_N | CLK (rising_edge) | 40 | 516.5 | 420.1 | - | - |
| ss_100C_1v60 | Q | CLK (rising_edge) | 2 | 154.1 | 204.6 | 24.71 | 27.58 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 10 | 191.6 | 237.0 | 25.75 | 29.07 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 40 | 313.7 | 322.0 | 26.72 | 29.16 |
| ss_100C_1v60 | Q_N | CLK (rising_edge) | 2 | 265.7 | 197.5 | - | - |
| ss_100C_1v60 | Q_N | CLK (rising_edge) | 10 | 375.1 | 291.8 | - | - |
| ss_100C_1v60 | Q_N | CLK (rising_edge) | 40 | 736.0 | 619.3 | - | - |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 2 | 77.7 | 86.4 | 33.68 | 40.86 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 10 | 100.9 | 104.9 | 34.47 | 40.45 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 40 | 182.9 | 151.6 | 35.49 | 40.97 |
| ff_n40C_1v95 | Q_N | CLK (rising_edge) | 2 | 121.0 | 93.8 | - | - |
| ff_n40C_1v95 | Q_N | CLK (rising_edge) | 10 | 188.3 | 144.2 | - | - |
| ff_n40C_1v95 | Q_N | CLK (rising_edge) | 40 | 412.1 | 323.4 | - | - |
| tt_100C_1v80 | Q | CLK (rising_edge) | 2 | 105.8 | 127.6 | 32.11 | 38.34 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 10 | 132.5 | 151.6 | 32.47 | 37.80 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 40 | 220.2 | 214.8 | 33.30 | 37.77 |
| tt_100C_1v80 | Q_N | CLK (rising_edge) | 2 | 168.4 | 132.7 | - | - |
| tt_100C_1v80 | Q_N | CLK (rising_edge) | 10 | 246.4 | 198.5 | - | - |
| tt_100C_1v80 | Q_N | CLK (rising_edge) | 40 | 503.7 | 426.1 | - | - |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 146.5 | 142.6 |
| tt_025C_1v80 | D | setup_rising | CLK | 66.4 | 70.3 |
| tt_025C_1v80 | D | hold_rising | CLK | -0.4 | 3.4 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 210.2 | 182.5 |
| ss_100C_1v60 | D | setup_rising | CLK | 101.1 | 93.6 |
| ss_100C_1v60 | D | hold_rising | CLK | -6.3 | 7.6 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 117.9 | 126.7 |
| ff_n40C_1v95 | D | setup_rising | CLK | 49.0 | 63.5 |
| ff_n40C_1v95 | D | hold_rising | CLK | 2.4 | 0.2 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | 148.0 | 137.6 |
| tt_100C_1v80 | D | setup_rising | CLK | 66.8 | 67.5 |
| tt_100C_1v80 | D | hold_rising | CLK | -4.0 | 3.4 |

## Metastability window (tt)

![CLK->Q against data arrival](img/dfxbp_1.meta.svg)

CLK->Q (50 %-50 %, 10 fF, 50 ps 0-100 % edges, extracted netlist, tt) against the time the D edge arrives before the CLK edge; below the capture boundary the old value stays.  Close to the boundary the slave resolves late: CLK->Q grows without bound.

| D edge | capture boundary (ps) | CLK->Q far from it (ps) | CLK->Q 10 ps above it (ps) |
|---|---|---|---|
| rise | 45.41 | 128.2 | 143.1 |
| fall | 32.94 | 148.1 | 180.2 |

Regenerate: `.venv/bin/python char/flop/meta.py dfxbp_1 --lib urow333`.


## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 31.7955 |
| ss_100C_1v60 | 34.7699 |
| ff_n40C_1v95 | 25.3967 |
| tt_100C_1v80 | 84.5292 |

## Devices (schematic netlist)

```
.subckt urow333__dfxbp_1 CLK D VGND VNB VPB VPWR Q Q_N
XMNt1 X CKB D VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMPt1 D CLK X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMNck CKB CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMPck VPWR CLK CKB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMNc2a X CLK nc2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMNc2b nc2 M VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMPc2a pc2 CKB X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMPc2b VPWR M pc2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMNm M X VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMPm VPWR X M VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMNt2 Y CLK M VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMPt2 M CKB2 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMNck2 CKB2 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMPck2 VPWR CLK CKB2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMNc4a Y CKB2 nc4 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMNc4b nc4 Q VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMPc4a pc4 CLK Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMPc4b VPWR Q pc4 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMNs Q Y VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.35 nf=1 m=1
XMPs VPWR Y Q VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.8 nf=1 m=1
XMNqn Q_N Q VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMPqn VPWR Q Q_N VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
