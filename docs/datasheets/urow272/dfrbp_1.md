# urow272__dfrbp_1

![layout](img/dfrbp_1.svg) ![symbol](img/dfrbp_1.sym.svg)

Size 13.34 x 2.72 um (29 sites of urow272_site), area 36.2848 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| CLK | input | clock | 9.50 |
| D | input | signal | 6.96 |
| RESET_B | input | signal | 6.53 |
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
| tt_025C_1v80 | Q | CLK (rising_edge) | 2 | 143.3 | 142.0 | 22.52 | 24.33 |
| tt_025C_1v80 | Q | CLK (rising_edge) | 10 | 183.7 | 175.9 | 24.52 | 26.33 |
| tt_025C_1v80 | Q | CLK (rising_edge) | 40 | 304.8 | 260.7 | 24.50 | 26.35 |
| tt_025C_1v80 | Q | RESET_B (clear) | 2 | - | 130.5 | - | 42.21 |
| tt_025C_1v80 | Q | RESET_B (clear) | 10 | - | 157.5 | - | 41.70 |
| tt_025C_1v80 | Q | RESET_B (clear) | 40 | - | 229.4 | - | 42.75 |
| tt_025C_1v80 | Q_N | CLK (rising_edge) | 2 | 190.4 | 176.4 | - | - |
| tt_025C_1v80 | Q_N | CLK (rising_edge) | 10 | 296.8 | 270.6 | - | - |
| tt_025C_1v80 | Q_N | CLK (rising_edge) | 40 | 644.5 | 584.8 | - | - |
| tt_025C_1v80 | Q_N | RESET_B (clear) | 2 | 173.8 | - | - | - |
| tt_025C_1v80 | Q_N | RESET_B (clear) | 10 | 272.0 | - | - | - |
| tt_025C_1v80 | Q_N | RESET_B (clear) | 40 | 607.2 | - | - | - |
| ss_100C_1v60 | Q | CLK (rising_edge) | 2 | 231.1 | 238.2 | 19.18 | 20.75 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 10 | 291.6 | 287.4 | 20.55 | 20.98 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 40 | 460.3 | 415.1 | 20.90 | 21.51 |
| ss_100C_1v60 | Q | RESET_B (clear) | 2 | - | 190.3 | - | 33.30 |
| ss_100C_1v60 | Q | RESET_B (clear) | 10 | - | 230.8 | - | 33.41 |
| ss_100C_1v60 | Q | RESET_B (clear) | 40 | - | 341.8 | - | 34.07 |
| ss_100C_1v60 | Q_N | CLK (rising_edge) | 2 | 307.7 | 290.7 | - | - |
| ss_100C_1v60 | Q_N | CLK (rising_edge) | 10 | 458.2 | 436.7 | - | - |
| ss_100C_1v60 | Q_N | CLK (rising_edge) | 40 | 951.2 | 912.1 | - | - |
| ss_100C_1v60 | Q_N | RESET_B (clear) | 2 | 253.3 | - | - | - |
| ss_100C_1v60 | Q_N | RESET_B (clear) | 10 | 392.8 | - | - | - |
| ss_100C_1v60 | Q_N | RESET_B (clear) | 40 | 870.0 | - | - | - |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 2 | 100.0 | 94.2 | 27.01 | 30.04 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 10 | 129.9 | 119.5 | 26.56 | 29.21 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 40 | 224.8 | 182.4 | 27.75 | 30.17 |
| ff_n40C_1v95 | Q | RESET_B (clear) | 2 | - | 98.8 | - | 47.62 |
| ff_n40C_1v95 | Q | RESET_B (clear) | 10 | - | 118.8 | - | 48.94 |
| ff_n40C_1v95 | Q | RESET_B (clear) | 40 | - | 171.4 | - | 49.41 |
| ff_n40C_1v95 | Q_N | CLK (rising_edge) | 2 | 129.9 | 120.9 | - | - |
| ff_n40C_1v95 | Q_N | CLK (rising_edge) | 10 | 211.9 | 188.8 | - | - |
| ff_n40C_1v95 | Q_N | CLK (rising_edge) | 40 | 480.4 | 420.1 | - | - |
| ff_n40C_1v95 | Q_N | RESET_B (clear) | 2 | 131.0 | - | - | - |
| ff_n40C_1v95 | Q_N | RESET_B (clear) | 10 | 206.7 | - | - | - |
| ff_n40C_1v95 | Q_N | RESET_B (clear) | 40 | 464.9 | - | - | - |
| tt_100C_1v80 | Q | CLK (rising_edge) | 2 | 145.8 | 144.0 | 24.97 | 27.38 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 10 | 186.4 | 178.4 | 24.10 | 26.59 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 40 | 303.2 | 268.6 | 26.70 | 27.94 |
| tt_100C_1v80 | Q | RESET_B (clear) | 2 | - | 128.4 | - | 43.69 |
| tt_100C_1v80 | Q | RESET_B (clear) | 10 | - | 156.6 | - | 44.51 |
| tt_100C_1v80 | Q | RESET_B (clear) | 40 | - | 234.4 | - | 43.79 |
| tt_100C_1v80 | Q_N | CLK (rising_edge) | 2 | 188.9 | 181.4 | - | - |
| tt_100C_1v80 | Q_N | CLK (rising_edge) | 10 | 292.0 | 278.7 | - | - |
| tt_100C_1v80 | Q_N | CLK (rising_edge) | 40 | 629.7 | 597.9 | - | - |
| tt_100C_1v80 | Q_N | RESET_B (clear) | 2 | 169.1 | - | - | - |
| tt_100C_1v80 | Q_N | RESET_B (clear) | 10 | 264.5 | - | - | - |
| tt_100C_1v80 | Q_N | RESET_B (clear) | 40 | 590.4 | - | - | - |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 165.3 | 161.3 |
| tt_025C_1v80 | D | setup_rising | CLK | 89.4 | 89.5 |
| tt_025C_1v80 | D | hold_rising | CLK | -15.2 | -2.7 |
| tt_025C_1v80 | RESET_B | recovery_rising | CLK | 55.1 | - |
| tt_025C_1v80 | RESET_B | removal_rising | CLK | -17.5 | - |
| tt_025C_1v80 | RESET_B | min_pulse_width | RESET_B | - | 154.2 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 247.1 | 212.3 |
| ss_100C_1v60 | D | setup_rising | CLK | 158.8 | 123.2 |
| ss_100C_1v60 | D | hold_rising | CLK | -28.5 | -0.6 |
| ss_100C_1v60 | RESET_B | recovery_rising | CLK | 96.9 | - |
| ss_100C_1v60 | RESET_B | removal_rising | CLK | -27.9 | - |
| ss_100C_1v60 | RESET_B | min_pulse_width | RESET_B | - | 199.2 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 125.3 | 133.3 |
| ff_n40C_1v95 | D | setup_rising | CLK | 57.8 | 71.6 |
| ff_n40C_1v95 | D | hold_rising | CLK | -9.3 | -3.5 |
| ff_n40C_1v95 | RESET_B | recovery_rising | CLK | 38.9 | - |
| ff_n40C_1v95 | RESET_B | removal_rising | CLK | -15.4 | - |
| ff_n40C_1v95 | RESET_B | min_pulse_width | RESET_B | - | 129.3 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | 171.5 | 155.9 |
| tt_100C_1v80 | D | setup_rising | CLK | 97.6 | 84.9 |
| tt_100C_1v80 | D | hold_rising | CLK | -16.4 | -2.0 |
| tt_100C_1v80 | RESET_B | recovery_rising | CLK | 65.3 | - |
| tt_100C_1v80 | RESET_B | removal_rising | CLK | -22.4 | - |
| tt_100C_1v80 | RESET_B | min_pulse_width | RESET_B | - | 150.2 |

## Metastability window (tt)

![CLK->Q against data arrival](img/dfrbp_1.meta.svg)

CLK->Q (50 %-50 %, 10 fF, 50 ps 0-100 % edges, extracted netlist, tt) against the time the D edge arrives before the CLK edge; below the capture boundary the old value stays.  Close to the boundary the slave resolves late: CLK->Q grows without bound.

| D edge | capture boundary (ps) | CLK->Q far from it (ps) | CLK->Q 10 ps above it (ps) |
|---|---|---|---|
| rise | 60.70 | 181.9 | 201.9 |
| fall | 38.72 | 174.2 | 241.4 |

Regenerate: `.venv/bin/python char/flop/meta.py dfrbp_1 --lib urow272`.


## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 17.4398 |
| ss_100C_1v60 | 23.6683 |
| ff_n40C_1v95 | 10.8211 |
| tt_100C_1v80 | 64.8756 |

## Devices (schematic netlist)

```
.subckt urow272__dfrbp_1 CLK D RESET_B VGND VNB VPB VPWR Q Q_N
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
XMNqn Q_N Q VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMPqn VPWR Q Q_N VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
