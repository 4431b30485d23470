# urow272__dfxbp_1

![layout](img/dfxbp_1.svg) ![symbol](img/dfxbp_1.sym.svg)

Size 11.04 x 2.72 um (24 sites of urow272_site), area 30.0288 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| CLK | input | clock | 9.38 |
| D | input | signal | 7.04 |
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
| tt_025C_1v80 | Q | CLK (rising_edge) | 2 | 110.0 | 133.7 | 21.85 | 24.47 |
| tt_025C_1v80 | Q | CLK (rising_edge) | 10 | 144.7 | 165.5 | 20.95 | 24.11 |
| tt_025C_1v80 | Q | CLK (rising_edge) | 40 | 259.3 | 245.9 | 21.53 | 24.32 |
| tt_025C_1v80 | Q_N | CLK (rising_edge) | 2 | 180.3 | 141.4 | - | - |
| tt_025C_1v80 | Q_N | CLK (rising_edge) | 10 | 284.2 | 229.0 | - | - |
| tt_025C_1v80 | Q_N | CLK (rising_edge) | 40 | 627.4 | 537.9 | - | - |
| ss_100C_1v60 | Q | CLK (rising_edge) | 2 | 171.5 | 220.2 | 17.78 | 19.76 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 10 | 221.0 | 266.5 | 18.12 | 19.70 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 40 | 375.5 | 388.2 | 19.14 | 20.81 |
| ss_100C_1v60 | Q_N | CLK (rising_edge) | 2 | 287.3 | 226.0 | - | - |
| ss_100C_1v60 | Q_N | CLK (rising_edge) | 10 | 434.1 | 359.5 | - | - |
| ss_100C_1v60 | Q_N | CLK (rising_edge) | 40 | 921.2 | 823.5 | - | - |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 2 | 79.2 | 90.1 | 24.05 | 28.17 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 10 | 105.9 | 114.0 | 26.24 | 30.08 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 40 | 197.7 | 173.5 | 24.78 | 28.39 |
| ff_n40C_1v95 | Q_N | CLK (rising_edge) | 2 | 124.7 | 99.5 | - | - |
| ff_n40C_1v95 | Q_N | CLK (rising_edge) | 10 | 204.9 | 163.7 | - | - |
| ff_n40C_1v95 | Q_N | CLK (rising_edge) | 40 | 469.9 | 392.3 | - | - |
| tt_100C_1v80 | Q | CLK (rising_edge) | 2 | 112.4 | 135.9 | 21.29 | 24.81 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 10 | 146.5 | 168.3 | 22.87 | 26.26 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 40 | 254.3 | 254.4 | 23.33 | 26.24 |
| tt_100C_1v80 | Q_N | CLK (rising_edge) | 2 | 179.2 | 146.0 | - | - |
| tt_100C_1v80 | Q_N | CLK (rising_edge) | 10 | 280.0 | 235.7 | - | - |
| tt_100C_1v80 | Q_N | CLK (rising_edge) | 40 | 613.6 | 546.9 | - | - |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 155.3 | 140.9 |
| tt_025C_1v80 | D | setup_rising | CLK | 68.7 | 67.5 |
| tt_025C_1v80 | D | hold_rising | CLK | -3.8 | 3.6 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 229.0 | 185.0 |
| ss_100C_1v60 | D | setup_rising | CLK | 108.6 | 94.2 |
| ss_100C_1v60 | D | hold_rising | CLK | -13.1 | 8.3 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 121.0 | 117.1 |
| ff_n40C_1v95 | D | setup_rising | CLK | 49.2 | 54.3 |
| ff_n40C_1v95 | D | hold_rising | CLK | -0.3 | 0.8 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | 157.5 | 135.3 |
| tt_100C_1v80 | D | setup_rising | CLK | 69.1 | 64.2 |
| tt_100C_1v80 | D | hold_rising | CLK | -7.6 | 3.8 |

## Metastability window (tt)

![CLK->Q against data arrival](img/dfxbp_1.meta.svg)

CLK->Q (50 %-50 %, 10 fF, 50 ps 0-100 % edges, extracted netlist, tt) against the time the D edge arrives before the CLK edge; below the capture boundary the old value stays.  Close to the boundary the slave resolves late: CLK->Q grows without bound.

| D edge | capture boundary (ps) | CLK->Q far from it (ps) | CLK->Q 10 ps above it (ps) |
|---|---|---|---|
| rise | 47.79 | 142.6 | 161.8 |
| fall | 33.21 | 163.8 | 192.8 |

Regenerate: `.venv/bin/python char/flop/meta.py dfxbp_1 --lib urow272`.


## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 23.3017 |
| ss_100C_1v60 | 25.6493 |
| ff_n40C_1v95 | 13.0910 |
| tt_100C_1v80 | 58.1979 |

## Devices (schematic netlist)

```
.subckt urow272__dfxbp_1 CLK D VGND VNB VPB VPWR Q Q_N
XMNt1 X CKB D VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMPt1 D CLK X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMNck CKB CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMPck VPWR CLK CKB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMNc2a X CLK nc2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMNc2b nc2 M VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMPc2a pc2 CKB X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMPc2b VPWR M pc2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMNm M X VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMPm VPWR X M VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMNt2 Y CLK M VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMPt2 M CKB2 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMNck2 CKB2 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMPck2 VPWR CLK CKB2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMNc4a Y CKB2 nc4 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMNc4b nc4 Q VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMPc4a pc4 CLK Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMPc4b VPWR Q pc4 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMNs Q Y VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.9 nf=1 m=1
XMPs VPWR Y Q VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.44 nf=1 m=1
XMNqn Q_N Q VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMPqn VPWR Q Q_N VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
