# urow272__dfxtp_1

![layout](img/dfxtp_1.svg) ![symbol](img/dfxtp_1.sym.svg)

Size 10.12 x 2.72 um (22 sites of urow272_site), area 27.5264 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| CLK | input | clock | 9.48 |
| D | input | signal | 6.92 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Q | output | signal |  |

## Function

A D flip-flop: Q takes D at each rising edge of CLK and holds it otherwise.

- Liberty: `ff (IQ, IQ_N)`, clocked_on `CLK`, next_state `D`
- Q = IQ

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded); `-` where the arc has no such edge.

| corner | output | arc | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | Q | CLK (rising_edge) | 2 | 100.5 | 124.4 | 15.71 | 18.84 |
| tt_025C_1v80 | Q | CLK (rising_edge) | 10 | 136.8 | 158.9 | 16.39 | 19.42 |
| tt_025C_1v80 | Q | CLK (rising_edge) | 40 | 251.9 | 241.1 | 15.14 | 18.48 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 2 | 157.8 | 207.2 | 12.26 | 14.56 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 10 | 210.1 | 257.0 | 13.62 | 15.35 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 40 | 365.6 | 380.9 | 14.47 | 16.61 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 2 | 71.9 | 83.2 | 18.68 | 23.40 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 10 | 99.6 | 109.0 | 19.85 | 24.05 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 40 | 191.6 | 169.9 | 19.90 | 23.67 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 2 | 102.7 | 126.4 | 16.23 | 20.22 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 10 | 138.7 | 161.4 | 16.15 | 19.36 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 40 | 247.2 | 249.1 | 18.30 | 21.23 |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 149.7 | 141.3 |
| tt_025C_1v80 | D | setup_rising | CLK | 69.4 | 68.0 |
| tt_025C_1v80 | D | hold_rising | CLK | -3.3 | 4.0 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 222.1 | 185.5 |
| ss_100C_1v60 | D | setup_rising | CLK | 109.6 | 94.9 |
| ss_100C_1v60 | D | hold_rising | CLK | -12.2 | 8.8 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 117.1 | 117.5 |
| ff_n40C_1v95 | D | setup_rising | CLK | 49.8 | 54.8 |
| ff_n40C_1v95 | D | hold_rising | CLK | -0.1 | 1.2 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | 152.8 | 135.7 |
| tt_100C_1v80 | D | setup_rising | CLK | 69.9 | 64.7 |
| tt_100C_1v80 | D | hold_rising | CLK | -7.2 | 4.2 |

## Metastability window (tt)

![CLK->Q against data arrival](img/dfxtp_1.meta.svg)

CLK->Q (50 %-50 %, 10 fF, 50 ps 0-100 % edges, extracted netlist, tt) against the time the D edge arrives before the CLK edge; below the capture boundary the old value stays.  Close to the boundary the slave resolves late: CLK->Q grows without bound.

| D edge | capture boundary (ps) | CLK->Q far from it (ps) | CLK->Q 10 ps above it (ps) |
|---|---|---|---|
| rise | 47.78 | 134.7 | 153.8 |
| fall | 33.19 | 157.3 | 186.1 |

Regenerate: `.venv/bin/python char/flop/meta.py dfxtp_1 --lib urow272`.


## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 23.8108 |
| ss_100C_1v60 | 24.8328 |
| ff_n40C_1v95 | 12.8764 |
| tt_100C_1v80 | 52.1069 |

## Devices (schematic netlist)

```
.subckt urow272__dfxtp_1 CLK D VGND VNB VPB VPWR Q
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
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
