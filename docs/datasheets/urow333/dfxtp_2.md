# urow333__dfxtp_2

![layout](img/dfxtp_2.svg) ![symbol](img/dfxtp_2.sym.svg)

Size 11.04 x 3.33 um (23 sites of urow333_site), area 36.7632 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| CLK | input | clock | 11.97 |
| D | input | signal | 9.95 |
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
| tt_025C_1v80 | Q | CLK (rising_edge) | 2 | 105.6 | 136.4 | 34.64 | 44.07 |
| tt_025C_1v80 | Q | CLK (rising_edge) | 10 | 123.3 | 155.1 | 34.70 | 42.34 |
| tt_025C_1v80 | Q | CLK (rising_edge) | 40 | 175.8 | 203.1 | 35.89 | 41.26 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 2 | 160.7 | 229.3 | 27.64 | 32.33 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 10 | 186.6 | 255.0 | 28.79 | 33.03 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 40 | 259.6 | 320.9 | 28.43 | 31.67 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 2 | 77.4 | 92.7 | 39.02 | 56.08 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 10 | 91.4 | 106.5 | 38.72 | 52.91 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 40 | 135.3 | 143.5 | 38.91 | 48.25 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 2 | 109.1 | 138.2 | 37.96 | 53.41 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 10 | 126.9 | 156.3 | 35.96 | 48.86 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 40 | 178.7 | 204.6 | 36.51 | 45.55 |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 169.1 | 143.0 |
| tt_025C_1v80 | D | setup_rising | CLK | 68.2 | 71.0 |
| tt_025C_1v80 | D | hold_rising | CLK | 5.0 | 5.3 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 249.1 | 182.6 |
| ss_100C_1v60 | D | setup_rising | CLK | 101.6 | 93.8 |
| ss_100C_1v60 | D | hold_rising | CLK | 0.6 | 8.9 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 135.3 | 126.8 |
| ff_n40C_1v95 | D | setup_rising | CLK | 52.2 | 64.3 |
| ff_n40C_1v95 | D | hold_rising | CLK | 6.8 | 2.6 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | 170.2 | 138.0 |
| tt_100C_1v80 | D | setup_rising | CLK | 68.5 | 68.6 |
| tt_100C_1v80 | D | hold_rising | CLK | 0.8 | 5.3 |

## Metastability window (tt)

![CLK->Q against data arrival](img/dfxtp_2.meta.svg)

CLK->Q (50 %-50 %, 10 fF, 50 ps 0-100 % edges, extracted netlist, tt) against the time the D edge arrives before the CLK edge; below the capture boundary the old value stays.  Close to the boundary the slave resolves late: CLK->Q grows without bound.

| D edge | capture boundary (ps) | CLK->Q far from it (ps) | CLK->Q 10 ps above it (ps) |
|---|---|---|---|
| rise | 46.68 | 121.3 | 139.7 |
| fall | 38.37 | 153.6 | 198.2 |

Regenerate: `.venv/bin/python char/flop/meta.py dfxtp_2 --lib urow333`.


## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 35.4282 |
| ss_100C_1v60 | 41.3639 |
| ff_n40C_1v95 | 27.4698 |
| tt_100C_1v80 | 97.7324 |

## Devices (schematic netlist)

```
.subckt urow333__dfxtp_2 CLK D VGND VNB VPB VPWR Q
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
XMNs Q Y VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.7 nf=1 m=1
XMPs VPWR Y Q VPB sky130_fd_pr__pfet_01v8 L=0.15 W=3.6 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
