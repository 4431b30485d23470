# urow272__dfrtp_2

![layout](img/dfrtp_2.svg) ![symbol](img/dfrtp_2.sym.svg)

Size 12.88 x 2.72 um (28 sites of urow272_site), area 35.0336 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| CLK | input | clock | 9.80 |
| D | input | signal | 6.98 |
| RESET_B | input | signal | 6.61 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Q | output | signal |  |

## Function

A D flip-flop: Q takes D at each rising edge of CLK and holds it otherwise. RESET_B low clears it (Q = 0) at once, whatever CLK.

- Liberty: `ff (IQ, IQ_N)`, clocked_on `CLK`, next_state `D`, clear `!RESET_B`
- Q = IQ

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded); `-` where the arc has no such edge.

| corner | output | arc | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | Q | CLK (rising_edge) | 2 | 152.2 | 152.7 | 28.46 | 31.95 |
| tt_025C_1v80 | Q | CLK (rising_edge) | 10 | 180.7 | 178.8 | 27.48 | 30.02 |
| tt_025C_1v80 | Q | CLK (rising_edge) | 40 | 257.1 | 243.4 | 27.57 | 29.49 |
| tt_025C_1v80 | Q | RESET_B (clear) | 2 | - | 141.9 | - | 45.63 |
| tt_025C_1v80 | Q | RESET_B (clear) | 10 | - | 162.0 | - | 46.14 |
| tt_025C_1v80 | Q | RESET_B (clear) | 40 | - | 212.8 | - | 46.62 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 2 | 249.4 | 264.7 | 22.98 | 24.44 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 10 | 294.7 | 302.0 | 22.24 | 22.79 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 40 | 409.5 | 395.5 | 22.42 | 23.51 |
| ss_100C_1v60 | Q | RESET_B (clear) | 2 | - | 206.1 | - | 35.51 |
| ss_100C_1v60 | Q | RESET_B (clear) | 10 | - | 235.8 | - | 36.48 |
| ss_100C_1v60 | Q | RESET_B (clear) | 40 | - | 310.8 | - | 37.02 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 2 | 104.8 | 99.0 | 32.96 | 40.08 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 10 | 124.7 | 117.6 | 32.98 | 37.74 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 40 | 181.3 | 165.8 | 31.60 | 34.84 |
| ff_n40C_1v95 | Q | RESET_B (clear) | 2 | - | 107.3 | - | 51.75 |
| ff_n40C_1v95 | Q | RESET_B (clear) | 10 | - | 122.2 | - | 53.36 |
| ff_n40C_1v95 | Q | RESET_B (clear) | 40 | - | 160.3 | - | 54.01 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 2 | 157.5 | 155.1 | 33.46 | 38.56 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 10 | 185.1 | 180.4 | 32.12 | 36.19 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 40 | 261.5 | 246.0 | 29.86 | 32.37 |
| tt_100C_1v80 | Q | RESET_B (clear) | 2 | - | 137.9 | - | 49.09 |
| tt_100C_1v80 | Q | RESET_B (clear) | 10 | - | 158.0 | - | 48.36 |
| tt_100C_1v80 | Q | RESET_B (clear) | 40 | - | 210.7 | - | 48.49 |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 189.9 | 159.9 |
| tt_025C_1v80 | D | setup_rising | CLK | 87.5 | 88.3 |
| tt_025C_1v80 | D | hold_rising | CLK | -13.1 | -1.8 |
| tt_025C_1v80 | RESET_B | recovery_rising | CLK | 53.9 | - |
| tt_025C_1v80 | RESET_B | removal_rising | CLK | -20.2 | - |
| tt_025C_1v80 | RESET_B | min_pulse_width | RESET_B | - | 177.6 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 290.7 | 209.9 |
| ss_100C_1v60 | D | setup_rising | CLK | 152.9 | 120.8 |
| ss_100C_1v60 | D | hold_rising | CLK | -25.7 | -0.3 |
| ss_100C_1v60 | RESET_B | recovery_rising | CLK | 92.6 | - |
| ss_100C_1v60 | RESET_B | removal_rising | CLK | -30.5 | - |
| ss_100C_1v60 | RESET_B | min_pulse_width | RESET_B | - | 232.2 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 141.8 | 133.6 |
| ff_n40C_1v95 | D | setup_rising | CLK | 57.6 | 72.3 |
| ff_n40C_1v95 | D | hold_rising | CLK | -6.5 | -2.2 |
| ff_n40C_1v95 | RESET_B | recovery_rising | CLK | 39.6 | - |
| ff_n40C_1v95 | RESET_B | removal_rising | CLK | -17.1 | - |
| ff_n40C_1v95 | RESET_B | min_pulse_width | RESET_B | - | 147.2 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | 198.2 | 154.8 |
| tt_100C_1v80 | D | setup_rising | CLK | 95.1 | 84.5 |
| tt_100C_1v80 | D | hold_rising | CLK | -14.0 | -0.9 |
| tt_100C_1v80 | RESET_B | recovery_rising | CLK | 64.3 | - |
| tt_100C_1v80 | RESET_B | removal_rising | CLK | -26.2 | - |
| tt_100C_1v80 | RESET_B | min_pulse_width | RESET_B | - | 171.6 |

## Metastability window (tt)

![CLK->Q against data arrival](img/dfrtp_2.meta.svg)

CLK->Q (50 %-50 %, 10 fF, 50 ps 0-100 % edges, extracted netlist, tt) against the time the D edge arrives before the CLK edge; below the capture boundary the old value stays.  Close to the boundary the slave resolves late: CLK->Q grows without bound.

| D edge | capture boundary (ps) | CLK->Q far from it (ps) | CLK->Q 10 ps above it (ps) |
|---|---|---|---|
| rise | 62.09 | 179.2 | 199.8 |
| fall | 45.07 | 177.3 | 230.6 |

Regenerate: `.venv/bin/python char/flop/meta.py dfrtp_2 --lib urow272`.


## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 13.0721 |
| ss_100C_1v60 | 23.6860 |
| ff_n40C_1v95 | 16.1847 |
| tt_100C_1v80 | 78.4495 |

## Devices (schematic netlist)

```
.subckt urow272__dfrtp_2 CLK D RESET_B VGND VNB VPB VPWR Q
XMNt1 X CKB D VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMPt1 D CLK X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMNck CKB CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMPck VPWR CLK CKB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMNc2a X CLK nc2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMNc2b nc2 M VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMPc2a pc2 CKB X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMPc2b VPWR M pc2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMNma M RESET_B nm VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMNmb nm X VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMPma VPWR X M VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMPmb VPWR RESET_B M VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMNt2 Y CLK M VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMPt2 M CKB2 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMNck2 CKB2 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMPck2 VPWR CLK CKB2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMNc4a Y CKB2 nc4 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMNc4b nc4 Q nc4r VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMNc4c nc4r RESET_B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMPc4a pc4 CLK Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMPc4b VPWR Q pc4 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMPrb VPWR RESET_B Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMNs Q Y VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.8 nf=1 m=1
XMPs VPWR Y Q VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.88 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
