# urow333__dfrtp_1

![layout](img/dfrtp_1.svg) ![symbol](img/dfrtp_1.sym.svg)

Size 12.48 x 3.33 um (26 sites of urow333_site), area 41.5584 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| CLK | input | clock | 12.29 |
| D | input | signal | 9.91 |
| RESET_B | input | signal | 7.62 |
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
| tt_025C_1v80 | Q | CLK (rising_edge) | 2 | 118.2 | 121.0 | 25.57 | 28.26 |
| tt_025C_1v80 | Q | CLK (rising_edge) | 10 | 151.6 | 149.3 | 24.99 | 28.54 |
| tt_025C_1v80 | Q | CLK (rising_edge) | 40 | 250.6 | 215.3 | 25.52 | 27.55 |
| tt_025C_1v80 | Q | RESET_B (clear) | 2 | - | 123.3 | - | 49.24 |
| tt_025C_1v80 | Q | RESET_B (clear) | 10 | - | 145.1 | - | 49.16 |
| tt_025C_1v80 | Q | RESET_B (clear) | 40 | - | 198.6 | - | 49.79 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 2 | 184.3 | 203.8 | 21.51 | 23.50 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 10 | 232.8 | 242.3 | 20.89 | 22.46 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 40 | 367.3 | 335.5 | 21.49 | 22.68 |
| ss_100C_1v60 | Q | RESET_B (clear) | 2 | - | 174.5 | - | 38.91 |
| ss_100C_1v60 | Q | RESET_B (clear) | 10 | - | 205.3 | - | 39.40 |
| ss_100C_1v60 | Q | RESET_B (clear) | 40 | - | 282.6 | - | 39.79 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 2 | 85.3 | 80.2 | 27.99 | 34.16 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 10 | 112.0 | 101.4 | 27.60 | 32.80 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 40 | 196.7 | 153.0 | 29.03 | 33.32 |
| ff_n40C_1v95 | Q | RESET_B (clear) | 2 | - | 99.2 | - | 54.71 |
| ff_n40C_1v95 | Q | RESET_B (clear) | 10 | - | 116.3 | - | 57.32 |
| ff_n40C_1v95 | Q | RESET_B (clear) | 40 | - | 157.9 | - | 56.60 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 2 | 121.4 | 122.3 | 27.24 | 32.01 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 10 | 155.0 | 150.4 | 26.91 | 30.43 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 40 | 251.0 | 219.6 | 27.02 | 30.10 |
| tt_100C_1v80 | Q | RESET_B (clear) | 2 | - | 120.5 | - | 50.85 |
| tt_100C_1v80 | Q | RESET_B (clear) | 10 | - | 143.0 | - | 50.98 |
| tt_100C_1v80 | Q | RESET_B (clear) | 40 | - | 200.3 | - | 51.65 |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 146.1 | 168.9 |
| tt_025C_1v80 | D | setup_rising | CLK | 83.0 | 98.3 |
| tt_025C_1v80 | D | hold_rising | CLK | -12.6 | -2.0 |
| tt_025C_1v80 | RESET_B | recovery_rising | CLK | 49.5 | - |
| tt_025C_1v80 | RESET_B | removal_rising | CLK | -15.3 | - |
| tt_025C_1v80 | RESET_B | min_pulse_width | RESET_B | - | 151.5 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 213.3 | 216.3 |
| ss_100C_1v60 | D | setup_rising | CLK | 140.0 | 129.5 |
| ss_100C_1v60 | D | hold_rising | CLK | -23.1 | 0.5 |
| ss_100C_1v60 | RESET_B | recovery_rising | CLK | 80.3 | - |
| ss_100C_1v60 | RESET_B | removal_rising | CLK | -21.8 | - |
| ss_100C_1v60 | RESET_B | min_pulse_width | RESET_B | - | 192.3 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 114.4 | 149.8 |
| ff_n40C_1v95 | D | setup_rising | CLK | 56.3 | 87.7 |
| ff_n40C_1v95 | D | hold_rising | CLK | -6.3 | -3.4 |
| ff_n40C_1v95 | RESET_B | recovery_rising | CLK | 36.5 | - |
| ff_n40C_1v95 | RESET_B | removal_rising | CLK | -14.3 | - |
| ff_n40C_1v95 | RESET_B | min_pulse_width | RESET_B | - | 132.5 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | 147.4 | 162.0 |
| tt_100C_1v80 | D | setup_rising | CLK | 90.0 | 94.1 |
| tt_100C_1v80 | D | hold_rising | CLK | -13.6 | -1.7 |
| tt_100C_1v80 | RESET_B | recovery_rising | CLK | 58.6 | - |
| tt_100C_1v80 | RESET_B | removal_rising | CLK | -20.1 | - |
| tt_100C_1v80 | RESET_B | min_pulse_width | RESET_B | - | 147.5 |

## Metastability window (tt)

![CLK->Q against data arrival](img/dfrtp_1.meta.svg)

CLK->Q (50 %-50 %, 10 fF, 50 ps 0-100 % edges, extracted netlist, tt) against the time the D edge arrives before the CLK edge; below the capture boundary the old value stays.  Close to the boundary the slave resolves late: CLK->Q grows without bound.

| D edge | capture boundary (ps) | CLK->Q far from it (ps) | CLK->Q 10 ps above it (ps) |
|---|---|---|---|
| rise | 57.45 | 149.7 | 171.4 |
| fall | 39.43 | 147.6 | 225.2 |

Regenerate: `.venv/bin/python char/flop/meta.py dfrtp_1 --lib urow333`.


## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 22.2327 |
| ss_100C_1v60 | 35.2186 |
| ff_n40C_1v95 | 23.2177 |
| tt_100C_1v80 | 84.2518 |

## Devices (schematic netlist)

```
.subckt urow333__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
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
XMNs Q Y VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.35 nf=1 m=1
XMPs VPWR Y Q VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.8 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
