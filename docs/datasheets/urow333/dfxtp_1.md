# urow333__dfxtp_1

![layout](img/dfxtp_1.svg) ![symbol](img/dfxtp_1.sym.svg)

Size 10.08 x 3.33 um (21 sites of urow333_site), area 33.5664 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| CLK | input | clock | 11.85 |
| D | input | signal | 9.90 |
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
| tt_025C_1v80 | Q | CLK (rising_edge) | 2 | 93.7 | 117.2 | 22.91 | 28.01 |
| tt_025C_1v80 | Q | CLK (rising_edge) | 10 | 122.2 | 143.2 | 21.56 | 25.78 |
| tt_025C_1v80 | Q | CLK (rising_edge) | 40 | 215.9 | 204.8 | 23.07 | 27.47 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 2 | 141.3 | 192.5 | 19.95 | 23.05 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 10 | 180.7 | 227.8 | 19.73 | 23.00 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 40 | 303.7 | 315.2 | 18.91 | 21.93 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 2 | 69.8 | 79.4 | 25.12 | 33.33 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 10 | 93.6 | 99.5 | 25.47 | 32.11 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 40 | 176.0 | 147.8 | 26.15 | 32.42 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 2 | 96.3 | 118.5 | 24.01 | 31.03 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 10 | 124.4 | 144.5 | 24.00 | 29.97 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 40 | 212.8 | 209.7 | 24.73 | 29.80 |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 141.9 | 143.2 |
| tt_025C_1v80 | D | setup_rising | CLK | 67.2 | 70.9 |
| tt_025C_1v80 | D | hold_rising | CLK | -0.0 | 3.9 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 203.1 | 183.1 |
| ss_100C_1v60 | D | setup_rising | CLK | 102.1 | 94.3 |
| ss_100C_1v60 | D | hold_rising | CLK | -5.4 | 8.2 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 114.0 | 127.4 |
| ff_n40C_1v95 | D | setup_rising | CLK | 49.9 | 64.1 |
| ff_n40C_1v95 | D | hold_rising | CLK | 2.6 | 0.7 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | 143.1 | 138.2 |
| tt_100C_1v80 | D | setup_rising | CLK | 67.6 | 68.2 |
| tt_100C_1v80 | D | hold_rising | CLK | -3.6 | 3.8 |

## Metastability window (tt)

![CLK->Q against data arrival](img/dfxtp_1.meta.svg)

CLK->Q (50 %-50 %, 10 fF, 50 ps 0-100 % edges, extracted netlist, tt) against the time the D edge arrives before the CLK edge; below the capture boundary the old value stays.  Close to the boundary the slave resolves late: CLK->Q grows without bound.

| D edge | capture boundary (ps) | CLK->Q far from it (ps) | CLK->Q 10 ps above it (ps) |
|---|---|---|---|
| rise | 45.41 | 120.1 | 134.8 |
| fall | 32.91 | 141.5 | 173.3 |

Regenerate: `.venv/bin/python char/flop/meta.py dfxtp_1 --lib urow333`.


## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 32.2234 |
| ss_100C_1v60 | 33.2321 |
| ff_n40C_1v95 | 25.1677 |
| tt_100C_1v80 | 75.7979 |

## Devices (schematic netlist)

```
.subckt urow333__dfxtp_1 CLK D VGND VNB VPB VPWR Q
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
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
