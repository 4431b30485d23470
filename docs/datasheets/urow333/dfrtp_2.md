# urow333__dfrtp_2

![layout](img/dfrtp_2.svg) ![symbol](img/dfrtp_2.sym.svg)

Size 13.44 x 3.33 um (28 sites of urow333_site), area 44.7552 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| CLK | input | clock | 10.52 |
| D | input | signal | 9.93 |
| RESET_B | input | signal | 8.03 |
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
| tt_025C_1v80 | Q | CLK (rising_edge) | 2 | 136.5 | 141.3 | 38.84 | 45.73 |
| tt_025C_1v80 | Q | CLK (rising_edge) | 10 | 158.2 | 161.2 | 38.73 | 45.32 |
| tt_025C_1v80 | Q | CLK (rising_edge) | 40 | 218.9 | 212.5 | 37.75 | 41.79 |
| tt_025C_1v80 | Q | RESET_B (clear) | 2 | - | 143.9 | - | 59.90 |
| tt_025C_1v80 | Q | RESET_B (clear) | 10 | - | 158.9 | - | 62.80 |
| tt_025C_1v80 | Q | RESET_B (clear) | 40 | - | 198.0 | - | 62.43 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 2 | 214.8 | 243.6 | 30.46 | 33.00 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 10 | 247.8 | 271.2 | 29.87 | 32.00 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 40 | 335.9 | 341.5 | 30.77 | 32.32 |
| ss_100C_1v60 | Q | RESET_B (clear) | 2 | - | 204.1 | - | 49.18 |
| ss_100C_1v60 | Q | RESET_B (clear) | 10 | - | 225.4 | - | 49.62 |
| ss_100C_1v60 | Q | RESET_B (clear) | 40 | - | 280.3 | - | 49.81 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 2 | 97.1 | 92.6 | 44.42 | 58.99 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 10 | 113.6 | 107.3 | 43.55 | 55.18 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 40 | 162.2 | 146.6 | 43.10 | 50.03 |
| ff_n40C_1v95 | Q | RESET_B (clear) | 2 | - | 116.4 | - | 75.09 |
| ff_n40C_1v95 | Q | RESET_B (clear) | 10 | - | 128.1 | - | 72.37 |
| ff_n40C_1v95 | Q | RESET_B (clear) | 40 | - | 159.0 | - | 72.33 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 2 | 142.9 | 143.0 | 44.39 | 55.68 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 10 | 164.1 | 162.3 | 43.01 | 52.72 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 40 | 224.8 | 213.6 | 41.65 | 47.97 |
| tt_100C_1v80 | Q | RESET_B (clear) | 2 | - | 140.0 | - | 67.60 |
| tt_100C_1v80 | Q | RESET_B (clear) | 10 | - | 155.1 | - | 66.40 |
| tt_100C_1v80 | Q | RESET_B (clear) | 40 | - | 195.3 | - | 65.58 |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 174.8 | 166.9 |
| tt_025C_1v80 | D | setup_rising | CLK | 81.1 | 96.6 |
| tt_025C_1v80 | D | hold_rising | CLK | -10.2 | -1.3 |
| tt_025C_1v80 | RESET_B | recovery_rising | CLK | 47.7 | - |
| tt_025C_1v80 | RESET_B | removal_rising | CLK | -16.8 | - |
| tt_025C_1v80 | RESET_B | min_pulse_width | RESET_B | - | 178.2 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 261.9 | 212.1 |
| ss_100C_1v60 | D | setup_rising | CLK | 134.7 | 125.1 |
| ss_100C_1v60 | D | hold_rising | CLK | -20.3 | 0.7 |
| ss_100C_1v60 | RESET_B | recovery_rising | CLK | 75.2 | - |
| ss_100C_1v60 | RESET_B | removal_rising | CLK | -23.2 | - |
| ss_100C_1v60 | RESET_B | min_pulse_width | RESET_B | - | 230.1 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 136.3 | 150.3 |
| ff_n40C_1v95 | D | setup_rising | CLK | 56.5 | 88.8 |
| ff_n40C_1v95 | D | hold_rising | CLK | -3.3 | -2.2 |
| ff_n40C_1v95 | RESET_B | recovery_rising | CLK | 36.7 | - |
| ff_n40C_1v95 | RESET_B | removal_rising | CLK | -16.0 | - |
| ff_n40C_1v95 | RESET_B | min_pulse_width | RESET_B | - | 155.1 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | 176.9 | 160.4 |
| tt_100C_1v80 | D | setup_rising | CLK | 87.4 | 93.1 |
| tt_100C_1v80 | D | hold_rising | CLK | -11.3 | -0.8 |
| tt_100C_1v80 | RESET_B | recovery_rising | CLK | 56.4 | - |
| tt_100C_1v80 | RESET_B | removal_rising | CLK | -22.8 | - |
| tt_100C_1v80 | RESET_B | min_pulse_width | RESET_B | - | 173.8 |

## Metastability window (tt)

![CLK->Q against data arrival](img/dfrtp_2.meta.svg)

CLK->Q (50 %-50 %, 10 fF, 50 ps 0-100 % edges, extracted netlist, tt) against the time the D edge arrives before the CLK edge; below the capture boundary the old value stays.  Close to the boundary the slave resolves late: CLK->Q grows without bound.

| D edge | capture boundary (ps) | CLK->Q far from it (ps) | CLK->Q 10 ps above it (ps) |
|---|---|---|---|
| rise | 58.69 | 156.5 | 179.7 |
| fall | 47.33 | 159.6 | 227.8 |

Regenerate: `.venv/bin/python char/flop/meta.py dfrtp_2 --lib urow333`.


## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 27.5167 |
| ss_100C_1v60 | 46.7090 |
| ff_n40C_1v95 | 29.2449 |
| tt_100C_1v80 | 109.1001 |

## Devices (schematic netlist)

```
.subckt urow333__dfrtp_2 CLK D RESET_B VGND VNB VPB VPWR Q
XMNt1 X CKB D VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMPt1 D CLK X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMNck CKB CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMPck VPWR CLK CKB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMNc2a X CLK nc2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMNc2b nc2 M VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMPc2a pc2 CKB X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMPc2b VPWR M pc2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMNma M RESET_B nm VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMNmb nm X VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMPma VPWR X M VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMPmb VPWR RESET_B M VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMNt2 Y CLK M VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMPt2 M CKB2 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMNck2 CKB2 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMPck2 VPWR CLK CKB2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMNc4a Y CKB2 nc4 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMNc4b nc4 Q nc4r VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMNc4c nc4r RESET_B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMPc4a pc4 CLK Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMPc4b VPWR Q pc4 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMPrb VPWR RESET_B Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMNs Q Y VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.7 nf=1 m=1
XMPs VPWR Y Q VPB sky130_fd_pr__pfet_01v8 L=0.15 W=3.6 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
