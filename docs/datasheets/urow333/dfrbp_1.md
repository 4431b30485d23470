# urow333__dfrbp_1

![layout](img/dfrbp_1.svg) ![symbol](img/dfrbp_1.sym.svg)

Size 13.92 x 3.33 um (29 sites of urow333_site), area 46.3536 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| CLK | input | clock | 12.27 |
| D | input | signal | 9.91 |
| RESET_B | input | signal | 7.73 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Q | output | signal |  |
| Q_N | output | signal |  |

## Function

A D flip-flop: Q takes D at each rising edge of CLK and holds it otherwise. RESET_B low clears it (Q = 0) at once, whatever CLK.

- Liberty: `ff (IQ, IQ_N)`, clocked_on `CLK`, next_state `D`, clear `!RESET_B`
- Q = IQ
- Q_N = IQ_N

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded); `-` where the arc has no such edge.

| corner | output | arc | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | Q | CLK (rising_edge) | 2 | 130.2 | 131.4 | 32.98 | 35.83 |
| tt_025C_1v80 | Q | CLK (rising_edge) | 10 | 161.5 | 157.0 | 33.25 | 36.58 |
| tt_025C_1v80 | Q | CLK (rising_edge) | 40 | 259.3 | 220.7 | 34.98 | 36.83 |
| tt_025C_1v80 | Q | RESET_B (clear) | 2 | - | 131.1 | - | 56.56 |
| tt_025C_1v80 | Q | RESET_B (clear) | 10 | - | 150.9 | - | 57.65 |
| tt_025C_1v80 | Q | RESET_B (clear) | 40 | - | 202.9 | - | 57.98 |
| tt_025C_1v80 | Q_N | CLK (rising_edge) | 2 | 179.6 | 158.6 | - | - |
| tt_025C_1v80 | Q_N | CLK (rising_edge) | 10 | 262.1 | 227.2 | - | - |
| tt_025C_1v80 | Q_N | CLK (rising_edge) | 40 | 532.3 | 457.9 | - | - |
| tt_025C_1v80 | Q_N | RESET_B (clear) | 2 | 173.8 | - | - | - |
| tt_025C_1v80 | Q_N | RESET_B (clear) | 10 | 249.8 | - | - | - |
| tt_025C_1v80 | Q_N | RESET_B (clear) | 40 | 507.7 | - | - | - |
| ss_100C_1v60 | Q | CLK (rising_edge) | 2 | 201.6 | 217.7 | 26.76 | 28.16 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 10 | 246.6 | 252.8 | 29.43 | 31.37 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 40 | 378.7 | 343.2 | 28.98 | 30.50 |
| ss_100C_1v60 | Q | RESET_B (clear) | 2 | - | 185.2 | - | 46.00 |
| ss_100C_1v60 | Q | RESET_B (clear) | 10 | - | 213.4 | - | 44.59 |
| ss_100C_1v60 | Q | RESET_B (clear) | 40 | - | 288.7 | - | 46.33 |
| ss_100C_1v60 | Q_N | CLK (rising_edge) | 2 | 285.3 | 251.6 | - | - |
| ss_100C_1v60 | Q_N | CLK (rising_edge) | 10 | 397.2 | 353.6 | - | - |
| ss_100C_1v60 | Q_N | CLK (rising_edge) | 40 | 764.0 | 689.1 | - | - |
| ss_100C_1v60 | Q_N | RESET_B (clear) | 2 | 245.9 | - | - | - |
| ss_100C_1v60 | Q_N | RESET_B (clear) | 10 | 349.2 | - | - | - |
| ss_100C_1v60 | Q_N | RESET_B (clear) | 40 | 700.0 | - | - | - |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 2 | 95.0 | 87.9 | 37.78 | 42.48 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 10 | 120.3 | 107.4 | 38.48 | 42.13 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 40 | 204.2 | 157.2 | 38.97 | 42.18 |
| ff_n40C_1v95 | Q | RESET_B (clear) | 2 | - | 105.5 | - | 65.15 |
| ff_n40C_1v95 | Q | RESET_B (clear) | 10 | - | 121.0 | - | 65.77 |
| ff_n40C_1v95 | Q | RESET_B (clear) | 40 | - | 161.3 | - | 66.79 |
| ff_n40C_1v95 | Q_N | CLK (rising_edge) | 2 | 125.6 | 112.6 | - | - |
| ff_n40C_1v95 | Q_N | CLK (rising_edge) | 10 | 194.2 | 165.2 | - | - |
| ff_n40C_1v95 | Q_N | CLK (rising_edge) | 40 | 421.4 | 345.8 | - | - |
| ff_n40C_1v95 | Q_N | RESET_B (clear) | 2 | 139.7 | - | - | - |
| ff_n40C_1v95 | Q_N | RESET_B (clear) | 10 | 203.4 | - | - | - |
| ff_n40C_1v95 | Q_N | RESET_B (clear) | 40 | 420.4 | - | - | - |
| tt_100C_1v80 | Q | CLK (rising_edge) | 2 | 133.7 | 132.7 | 35.81 | 39.74 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 10 | 165.0 | 158.3 | 35.98 | 39.21 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 40 | 259.4 | 225.4 | 36.83 | 39.15 |
| tt_100C_1v80 | Q | RESET_B (clear) | 2 | - | 128.6 | - | 59.19 |
| tt_100C_1v80 | Q | RESET_B (clear) | 10 | - | 149.2 | - | 59.52 |
| tt_100C_1v80 | Q | RESET_B (clear) | 40 | - | 204.9 | - | 59.83 |
| tt_100C_1v80 | Q_N | CLK (rising_edge) | 2 | 177.7 | 164.1 | - | - |
| tt_100C_1v80 | Q_N | CLK (rising_edge) | 10 | 257.3 | 234.8 | - | - |
| tt_100C_1v80 | Q_N | CLK (rising_edge) | 40 | 518.5 | 468.1 | - | - |
| tt_100C_1v80 | Q_N | RESET_B (clear) | 2 | 169.1 | - | - | - |
| tt_100C_1v80 | Q_N | RESET_B (clear) | 10 | 242.5 | - | - | - |
| tt_100C_1v80 | Q_N | RESET_B (clear) | 40 | 492.0 | - | - | - |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 151.1 | 168.0 |
| tt_025C_1v80 | D | setup_rising | CLK | 81.9 | 97.3 |
| tt_025C_1v80 | D | hold_rising | CLK | -13.0 | -2.3 |
| tt_025C_1v80 | RESET_B | recovery_rising | CLK | 48.0 | - |
| tt_025C_1v80 | RESET_B | removal_rising | CLK | -15.3 | - |
| tt_025C_1v80 | RESET_B | min_pulse_width | RESET_B | - | 155.3 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 219.8 | 215.1 |
| ss_100C_1v60 | D | setup_rising | CLK | 138.3 | 128.2 |
| ss_100C_1v60 | D | hold_rising | CLK | -23.8 | 0.0 |
| ss_100C_1v60 | RESET_B | recovery_rising | CLK | 78.1 | - |
| ss_100C_1v60 | RESET_B | removal_rising | CLK | -21.8 | - |
| ss_100C_1v60 | RESET_B | min_pulse_width | RESET_B | - | 197.4 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 118.8 | 149.1 |
| ff_n40C_1v95 | D | setup_rising | CLK | 55.4 | 87.0 |
| ff_n40C_1v95 | D | hold_rising | CLK | -6.5 | -3.8 |
| ff_n40C_1v95 | RESET_B | recovery_rising | CLK | 35.2 | - |
| ff_n40C_1v95 | RESET_B | removal_rising | CLK | -14.2 | - |
| ff_n40C_1v95 | RESET_B | min_pulse_width | RESET_B | - | 136.3 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | 153.7 | 161.0 |
| tt_100C_1v80 | D | setup_rising | CLK | 88.6 | 92.9 |
| tt_100C_1v80 | D | hold_rising | CLK | -14.0 | -2.1 |
| tt_100C_1v80 | RESET_B | recovery_rising | CLK | 56.6 | - |
| tt_100C_1v80 | RESET_B | removal_rising | CLK | -20.1 | - |
| tt_100C_1v80 | RESET_B | min_pulse_width | RESET_B | - | 151.6 |

## Metastability window (tt)

![CLK->Q against data arrival](img/dfrbp_1.meta.svg)

CLK->Q (50 %-50 %, 10 fF, 50 ps 0-100 % edges, extracted netlist, tt) against the time the D edge arrives before the CLK edge; below the capture boundary the old value stays.  Close to the boundary the slave resolves late: CLK->Q grows without bound.

| D edge | capture boundary (ps) | CLK->Q far from it (ps) | CLK->Q 10 ps above it (ps) |
|---|---|---|---|
| rise | 57.46 | 159.6 | 181.3 |
| fall | 39.49 | 155.1 | 233.8 |

Regenerate: `.venv/bin/python char/flop/meta.py dfrbp_1 --lib urow333`.


## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 22.5096 |
| ss_100C_1v60 | 36.2275 |
| ff_n40C_1v95 | 23.7875 |
| tt_100C_1v80 | 91.3658 |

## Devices (schematic netlist)

```
.subckt urow333__dfrbp_1 CLK D RESET_B VGND VNB VPB VPWR Q Q_N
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
XMNqn Q_N Q VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMPqn VPWR Q Q_N VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
