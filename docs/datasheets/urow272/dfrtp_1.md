# urow272__dfrtp_1

![layout](img/dfrtp_1.svg) ![symbol](img/dfrtp_1.sym.svg)

Size 11.96 x 2.72 um (26 sites of urow272_site), area 32.5312 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| CLK | input | clock | 9.85 |
| D | input | signal | 6.95 |
| RESET_B | input | signal | 6.44 |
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
| tt_025C_1v80 | Q | CLK (rising_edge) | 2 | 130.7 | 131.4 | 17.92 | 20.05 |
| tt_025C_1v80 | Q | CLK (rising_edge) | 10 | 173.9 | 168.3 | 18.01 | 19.92 |
| tt_025C_1v80 | Q | CLK (rising_edge) | 40 | 296.3 | 255.1 | 19.32 | 21.36 |
| tt_025C_1v80 | Q | RESET_B (clear) | 2 | - | 122.4 | - | 35.32 |
| tt_025C_1v80 | Q | RESET_B (clear) | 10 | - | 151.6 | - | 36.45 |
| tt_025C_1v80 | Q | RESET_B (clear) | 40 | - | 224.9 | - | 36.55 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 2 | 212.1 | 223.2 | 14.61 | 15.23 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 10 | 277.3 | 276.4 | 16.35 | 16.73 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 40 | 448.6 | 406.6 | 15.21 | 16.08 |
| ss_100C_1v60 | Q | RESET_B (clear) | 2 | - | 178.3 | - | 28.29 |
| ss_100C_1v60 | Q | RESET_B (clear) | 10 | - | 222.1 | - | 28.75 |
| ss_100C_1v60 | Q | RESET_B (clear) | 40 | - | 334.8 | - | 29.82 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 2 | 90.7 | 86.4 | 19.74 | 23.34 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 10 | 122.4 | 113.7 | 20.06 | 23.41 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 40 | 218.1 | 178.2 | 20.66 | 23.43 |
| ff_n40C_1v95 | Q | RESET_B (clear) | 2 | - | 92.6 | - | 41.71 |
| ff_n40C_1v95 | Q | RESET_B (clear) | 10 | - | 114.3 | - | 42.39 |
| ff_n40C_1v95 | Q | RESET_B (clear) | 40 | - | 168.0 | - | 42.56 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 2 | 133.0 | 133.4 | 19.55 | 22.36 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 10 | 176.4 | 170.4 | 19.72 | 21.98 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 40 | 295.0 | 262.5 | 19.88 | 22.12 |
| tt_100C_1v80 | Q | RESET_B (clear) | 2 | - | 119.9 | - | 37.48 |
| tt_100C_1v80 | Q | RESET_B (clear) | 10 | - | 150.2 | - | 37.60 |
| tt_100C_1v80 | Q | RESET_B (clear) | 40 | - | 229.4 | - | 38.21 |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 158.6 | 162.2 |
| tt_025C_1v80 | D | setup_rising | CLK | 90.6 | 90.4 |
| tt_025C_1v80 | D | hold_rising | CLK | -14.9 | -2.3 |
| tt_025C_1v80 | RESET_B | recovery_rising | CLK | 56.8 | - |
| tt_025C_1v80 | RESET_B | removal_rising | CLK | -17.6 | - |
| tt_025C_1v80 | RESET_B | min_pulse_width | RESET_B | - | 150.3 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 236.5 | 214.0 |
| ss_100C_1v60 | D | setup_rising | CLK | 161.3 | 124.3 |
| ss_100C_1v60 | D | hold_rising | CLK | -27.8 | -0.1 |
| ss_100C_1v60 | RESET_B | recovery_rising | CLK | 99.3 | - |
| ss_100C_1v60 | RESET_B | removal_rising | CLK | -27.8 | - |
| ss_100C_1v60 | RESET_B | min_pulse_width | RESET_B | - | 193.4 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 120.8 | 133.9 |
| ff_n40C_1v95 | D | setup_rising | CLK | 58.7 | 72.3 |
| ff_n40C_1v95 | D | hold_rising | CLK | -9.0 | -3.3 |
| ff_n40C_1v95 | RESET_B | recovery_rising | CLK | 40.0 | - |
| ff_n40C_1v95 | RESET_B | removal_rising | CLK | -15.4 | - |
| ff_n40C_1v95 | RESET_B | min_pulse_width | RESET_B | - | 125.7 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | 164.7 | 157.3 |
| tt_100C_1v80 | D | setup_rising | CLK | 98.9 | 85.8 |
| tt_100C_1v80 | D | hold_rising | CLK | -15.9 | -1.6 |
| tt_100C_1v80 | RESET_B | recovery_rising | CLK | 67.1 | - |
| tt_100C_1v80 | RESET_B | removal_rising | CLK | -22.4 | - |
| tt_100C_1v80 | RESET_B | min_pulse_width | RESET_B | - | 146.4 |

## Metastability window (tt)

![CLK->Q against data arrival](img/dfrtp_1.meta.svg)

CLK->Q (50 %-50 %, 10 fF, 50 ps 0-100 % edges, extracted netlist, tt) against the time the D edge arrives before the CLK edge; below the capture boundary the old value stays.  Close to the boundary the slave resolves late: CLK->Q grows without bound.

| D edge | capture boundary (ps) | CLK->Q far from it (ps) | CLK->Q 10 ps above it (ps) |
|---|---|---|---|
| rise | 60.67 | 172.1 | 192.0 |
| fall | 38.65 | 166.7 | 233.3 |

Regenerate: `.venv/bin/python char/flop/meta.py dfrtp_1 --lib urow272`.


## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 17.4795 |
| ss_100C_1v60 | 23.1209 |
| ff_n40C_1v95 | 11.0530 |
| tt_100C_1v80 | 59.9721 |

## Devices (schematic netlist)

```
.subckt urow272__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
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
XMNs Q Y VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.9 nf=1 m=1
XMPs VPWR Y Q VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.44 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
