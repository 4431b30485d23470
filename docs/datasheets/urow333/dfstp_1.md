# urow333__dfstp_1

![layout](img/dfstp_1.svg) ![symbol](img/dfstp_1.sym.svg)

Size 13.44 x 3.33 um (28 sites of urow333_site), area 44.7552 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| CLK | input | clock | 11.36 |
| D | input | signal | 3.25 |
| SET_B | input | signal | 7.49 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Q | output | signal |  |

## Function

A D flip-flop: Q takes D at each rising edge of CLK and holds it otherwise. SET_B low sets it (Q = 1) at once, whatever CLK.

- Liberty: `ff (IQ, IQ_N)`, clocked_on `CLK`, next_state `D`, preset `!SET_B`
- Q = IQ

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded); `-` where the arc has no such edge.

| corner | output | arc | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | Q | CLK (rising_edge) | 2 | 176.3 | 164.9 | 34.86 | 31.20 |
| tt_025C_1v80 | Q | CLK (rising_edge) | 10 | 204.2 | 186.5 | 34.57 | 31.36 |
| tt_025C_1v80 | Q | CLK (rising_edge) | 40 | 296.1 | 236.5 | 34.29 | 31.28 |
| tt_025C_1v80 | Q | SET_B (preset) | 2 | 169.0 | - | -1.77 | - |
| tt_025C_1v80 | Q | SET_B (preset) | 10 | 195.9 | - | -1.44 | - |
| tt_025C_1v80 | Q | SET_B (preset) | 40 | 287.8 | - | -1.35 | - |
| ss_100C_1v60 | Q | CLK (rising_edge) | 2 | 274.6 | 259.0 | 28.91 | 26.42 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 10 | 312.7 | 289.3 | 27.48 | 24.80 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 40 | 432.5 | 361.9 | 29.02 | 26.55 |
| ss_100C_1v60 | Q | SET_B (preset) | 2 | 239.2 | - | 0.77 | - |
| ss_100C_1v60 | Q | SET_B (preset) | 10 | 275.7 | - | 0.60 | - |
| ss_100C_1v60 | Q | SET_B (preset) | 40 | 395.2 | - | -0.26 | - |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 2 | 125.6 | 119.4 | 40.70 | 35.97 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 10 | 149.0 | 136.4 | 40.27 | 35.29 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 40 | 230.1 | 174.8 | 40.87 | 36.13 |
| ff_n40C_1v95 | Q | SET_B (preset) | 2 | 134.4 | - | -0.91 | - |
| ff_n40C_1v95 | Q | SET_B (preset) | 10 | 157.3 | - | -2.96 | - |
| ff_n40C_1v95 | Q | SET_B (preset) | 40 | 238.6 | - | 0.03 | - |
| tt_100C_1v80 | Q | CLK (rising_edge) | 2 | 175.4 | 169.6 | 37.17 | 33.56 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 10 | 202.7 | 192.1 | 36.76 | 33.02 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 40 | 288.5 | 246.3 | 37.68 | 33.80 |
| tt_100C_1v80 | Q | SET_B (preset) | 2 | 165.2 | - | -2.26 | - |
| tt_100C_1v80 | Q | SET_B (preset) | 10 | 191.4 | - | -1.57 | - |
| tt_100C_1v80 | Q | SET_B (preset) | 40 | 276.9 | - | 1.67 | - |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 145.2 | 183.4 |
| tt_025C_1v80 | D | setup_rising | CLK | 115.8 | 156.0 |
| tt_025C_1v80 | D | hold_rising | CLK | -28.9 | -76.8 |
| tt_025C_1v80 | SET_B | recovery_rising | CLK | 42.1 | - |
| tt_025C_1v80 | SET_B | removal_rising | CLK | -14.1 | - |
| tt_025C_1v80 | SET_B | min_pulse_width | SET_B | - | 145.1 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 209.7 | 262.8 |
| ss_100C_1v60 | D | setup_rising | CLK | 173.3 | 244.6 |
| ss_100C_1v60 | D | hold_rising | CLK | -42.1 | -114.4 |
| ss_100C_1v60 | SET_B | recovery_rising | CLK | 69.4 | - |
| ss_100C_1v60 | SET_B | removal_rising | CLK | -19.4 | - |
| ss_100C_1v60 | SET_B | min_pulse_width | SET_B | - | 184.0 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 113.9 | 151.5 |
| ff_n40C_1v95 | D | setup_rising | CLK | 90.8 | 115.9 |
| ff_n40C_1v95 | D | hold_rising | CLK | -21.8 | -62.1 |
| ff_n40C_1v95 | SET_B | recovery_rising | CLK | 30.5 | - |
| ff_n40C_1v95 | SET_B | removal_rising | CLK | -12.1 | - |
| ff_n40C_1v95 | SET_B | min_pulse_width | SET_B | - | 126.9 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | 145.7 | 182.6 |
| tt_100C_1v80 | D | setup_rising | CLK | 117.7 | 156.9 |
| tt_100C_1v80 | D | hold_rising | CLK | -32.8 | -75.2 |
| tt_100C_1v80 | SET_B | recovery_rising | CLK | 50.0 | - |
| tt_100C_1v80 | SET_B | removal_rising | CLK | -17.9 | - |
| tt_100C_1v80 | SET_B | min_pulse_width | SET_B | - | 141.6 |

## Metastability window (tt)

![CLK->Q against data arrival](img/dfstp_1.meta.svg)

CLK->Q (50 %-50 %, 10 fF, 50 ps 0-100 % edges, extracted netlist, tt) against the time the D edge arrives before the CLK edge; below the capture boundary the old value stays.  Close to the boundary the slave resolves late: CLK->Q grows without bound.

| D edge | capture boundary (ps) | CLK->Q far from it (ps) | CLK->Q 10 ps above it (ps) |
|---|---|---|---|
| rise | 71.92 | 202.1 | 260.4 |
| fall | 130.81 | 185.1 | 204.6 |

Regenerate: `.venv/bin/python char/flop/meta.py dfstp_1 --lib urow333`.


## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 19.2988 |
| ss_100C_1v60 | 32.8064 |
| ff_n40C_1v95 | 13.3419 |
| tt_100C_1v80 | 100.0371 |

## Devices (schematic netlist)

```
.subckt urow333__dfstp_1 CLK D SET_B VGND VNB VPB VPWR Q
XMNdi DN D VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMPdi VPWR D DN VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMNt1 X CKB DN VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMPt1 DN CLK X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMNck CKB CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMPck VPWR CLK CKB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMNc2a X CLK nc2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMNc2b nc2 M VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMPc2a pc2 CKB X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMPc2b VPWR M pc2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMNma M SET_B nm VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMNmb nm X VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMPma VPWR X M VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMPmb VPWR SET_B M VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMNt2 Y CLK M VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMPt2 M CKB2 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMNck2 CKB2 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMPck2 VPWR CLK CKB2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMNc4a Y CKB2 nc4 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMNc4b nc4 YB nc4r VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMNc4c nc4r SET_B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMPc4a pc4 CLK Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMPc4b VPWR YB pc4 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMPrb VPWR SET_B Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMNa YB Y VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.675 nf=1 m=1
XMPa VPWR Y YB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMNs Q YB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.35 nf=1 m=1
XMPs VPWR YB Q VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.8 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
