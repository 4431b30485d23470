# urow272__dfstp_1

![layout](img/dfstp_1.svg) ![symbol](img/dfstp_1.sym.svg)

Size 13.80 x 2.72 um (30 sites of urow272_site), area 37.5360 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| CLK | input | clock | 9.19 |
| D | input | signal | 2.42 |
| SET_B | input | signal | 6.65 |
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
| tt_025C_1v80 | Q | CLK (rising_edge) | 2 | 188.6 | 181.3 | 25.93 | 22.94 |
| tt_025C_1v80 | Q | CLK (rising_edge) | 10 | 223.6 | 210.0 | 25.97 | 22.06 |
| tt_025C_1v80 | Q | CLK (rising_edge) | 40 | 336.6 | 279.5 | 27.06 | 23.45 |
| tt_025C_1v80 | Q | SET_B (preset) | 2 | 171.7 | - | -2.03 | - |
| tt_025C_1v80 | Q | SET_B (preset) | 10 | 205.4 | - | -2.75 | - |
| tt_025C_1v80 | Q | SET_B (preset) | 40 | 318.4 | - | -0.46 | - |
| ss_100C_1v60 | Q | CLK (rising_edge) | 2 | 301.0 | 296.4 | 20.09 | 17.69 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 10 | 350.4 | 339.1 | 20.25 | 18.42 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 40 | 501.5 | 446.9 | 21.12 | 18.68 |
| ss_100C_1v60 | Q | SET_B (preset) | 2 | 250.3 | - | 1.28 | - |
| ss_100C_1v60 | Q | SET_B (preset) | 10 | 297.4 | - | -0.35 | - |
| ss_100C_1v60 | Q | SET_B (preset) | 40 | 448.0 | - | -0.50 | - |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 2 | 130.8 | 125.1 | 29.88 | 25.39 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 10 | 157.7 | 146.6 | 30.15 | 25.82 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 40 | 248.5 | 197.2 | 30.38 | 26.06 |
| ff_n40C_1v95 | Q | SET_B (preset) | 2 | 129.1 | - | -0.66 | - |
| ff_n40C_1v95 | Q | SET_B (preset) | 10 | 155.3 | - | -0.04 | - |
| ff_n40C_1v95 | Q | SET_B (preset) | 40 | 246.2 | - | -2.86 | - |
| tt_100C_1v80 | Q | CLK (rising_edge) | 2 | 187.9 | 185.7 | 27.38 | 24.13 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 10 | 222.2 | 215.9 | 27.34 | 23.82 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 40 | 327.6 | 292.0 | 27.59 | 24.12 |
| tt_100C_1v80 | Q | SET_B (preset) | 2 | 167.7 | - | -0.23 | - |
| tt_100C_1v80 | Q | SET_B (preset) | 10 | 200.5 | - | -0.67 | - |
| tt_100C_1v80 | Q | SET_B (preset) | 40 | 305.5 | - | -0.89 | - |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 153.0 | 189.9 |
| tt_025C_1v80 | D | setup_rising | CLK | 117.5 | 159.9 |
| tt_025C_1v80 | D | hold_rising | CLK | -33.7 | -76.3 |
| tt_025C_1v80 | SET_B | recovery_rising | CLK | 49.1 | - |
| tt_025C_1v80 | SET_B | removal_rising | CLK | -16.3 | - |
| tt_025C_1v80 | SET_B | min_pulse_width | SET_B | - | 142.9 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 228.3 | 281.8 |
| ss_100C_1v60 | D | setup_rising | CLK | 185.9 | 262.1 |
| ss_100C_1v60 | D | hold_rising | CLK | -51.8 | -117.1 |
| ss_100C_1v60 | SET_B | recovery_rising | CLK | 87.4 | - |
| ss_100C_1v60 | SET_B | removal_rising | CLK | -25.4 | - |
| ss_100C_1v60 | SET_B | min_pulse_width | SET_B | - | 184.1 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 117.2 | 141.8 |
| ff_n40C_1v95 | D | setup_rising | CLK | 83.1 | 111.6 |
| ff_n40C_1v95 | D | hold_rising | CLK | -24.5 | -57.6 |
| ff_n40C_1v95 | SET_B | recovery_rising | CLK | 34.1 | - |
| ff_n40C_1v95 | SET_B | removal_rising | CLK | -14.2 | - |
| ff_n40C_1v95 | SET_B | min_pulse_width | SET_B | - | 120.1 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | 157.0 | 192.4 |
| tt_100C_1v80 | D | setup_rising | CLK | 119.6 | 161.9 |
| tt_100C_1v80 | D | hold_rising | CLK | -38.0 | -74.9 |
| tt_100C_1v80 | SET_B | recovery_rising | CLK | 58.2 | - |
| tt_100C_1v80 | SET_B | removal_rising | CLK | -20.2 | - |
| tt_100C_1v80 | SET_B | min_pulse_width | SET_B | - | 139.2 |

## Metastability window (tt)

![CLK->Q against data arrival](img/dfstp_1.meta.svg)

CLK->Q (50 %-50 %, 10 fF, 50 ps 0-100 % edges, extracted netlist, tt) against the time the D edge arrives before the CLK edge; below the capture boundary the old value stays.  Close to the boundary the slave resolves late: CLK->Q grows without bound.

| D edge | capture boundary (ps) | CLK->Q far from it (ps) | CLK->Q 10 ps above it (ps) |
|---|---|---|---|
| rise | 79.22 | 221.4 | 297.0 |
| fall | 131.89 | 208.5 | 233.6 |

Regenerate: `.venv/bin/python char/flop/meta.py dfstp_1 --lib urow272`.


## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 13.9419 |
| ss_100C_1v60 | 24.1083 |
| ff_n40C_1v95 | 5.9178 |
| tt_100C_1v80 | 69.3958 |

## Devices (schematic netlist)

```
.subckt urow272__dfstp_1 CLK D SET_B VGND VNB VPB VPWR Q
XMNdi DN D VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMPdi VPWR D DN VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMNt1 X CKB DN VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMPt1 DN CLK X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMNck CKB CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMPck VPWR CLK CKB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMNc2a X CLK nc2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMNc2b nc2 M VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMPc2a pc2 CKB X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMPc2b VPWR M pc2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMNma M SET_B nm VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMNmb nm X VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMPma VPWR X M VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMPmb VPWR SET_B M VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMNt2 Y CLK M VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMPt2 M CKB2 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMNck2 CKB2 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMPck2 VPWR CLK CKB2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMNc4a Y CKB2 nc4 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMNc4b nc4 YB nc4r VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMNc4c nc4r SET_B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMPc4a pc4 CLK Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMPc4b VPWR YB pc4 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMPrb VPWR SET_B Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMNa YB Y VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMPa VPWR Y YB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMNs Q YB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.9 nf=1 m=1
XMPs VPWR YB Q VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.44 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
