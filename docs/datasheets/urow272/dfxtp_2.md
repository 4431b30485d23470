# urow272__dfxtp_2

![layout](img/dfxtp_2.svg) ![symbol](img/dfxtp_2.sym.svg)

Size 11.04 x 2.72 um (24 sites of urow272_site), area 30.0288 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| CLK | input | clock | 9.48 |
| D | input | signal | 7.07 |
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
| tt_025C_1v80 | Q | CLK (rising_edge) | 2 | 115.1 | 144.7 | 24.12 | 28.87 |
| tt_025C_1v80 | Q | CLK (rising_edge) | 10 | 138.4 | 169.4 | 24.20 | 27.48 |
| tt_025C_1v80 | Q | CLK (rising_edge) | 40 | 203.9 | 230.4 | 25.29 | 27.93 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 2 | 182.8 | 246.3 | 20.44 | 22.58 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 10 | 218.3 | 281.6 | 19.59 | 21.35 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 40 | 312.6 | 370.1 | 20.01 | 21.64 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 2 | 81.5 | 95.8 | 28.22 | 36.48 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 10 | 98.3 | 113.5 | 29.82 | 36.10 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 40 | 148.6 | 159.2 | 28.90 | 33.33 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 2 | 118.0 | 147.2 | 28.30 | 36.11 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 10 | 141.3 | 171.3 | 27.46 | 33.58 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 40 | 206.0 | 233.6 | 27.49 | 31.88 |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 179.7 | 141.2 |
| tt_025C_1v80 | D | setup_rising | CLK | 69.5 | 68.1 |
| tt_025C_1v80 | D | hold_rising | CLK | 1.5 | 5.1 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 272.2 | 183.0 |
| ss_100C_1v60 | D | setup_rising | CLK | 107.5 | 94.3 |
| ss_100C_1v60 | D | hold_rising | CLK | -8.1 | 9.0 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 138.0 | 116.9 |
| ff_n40C_1v95 | D | setup_rising | CLK | 51.1 | 55.2 |
| ff_n40C_1v95 | D | hold_rising | CLK | 3.5 | 2.8 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | 182.6 | 135.8 |
| tt_100C_1v80 | D | setup_rising | CLK | 69.9 | 65.1 |
| tt_100C_1v80 | D | hold_rising | CLK | -3.4 | 5.4 |

## Metastability window (tt)

![CLK->Q against data arrival](img/dfxtp_2.meta.svg)

CLK->Q (50 %-50 %, 10 fF, 50 ps 0-100 % edges, extracted netlist, tt) against the time the D edge arrives before the CLK edge; below the capture boundary the old value stays.  Close to the boundary the slave resolves late: CLK->Q grows without bound.

| D edge | capture boundary (ps) | CLK->Q far from it (ps) | CLK->Q 10 ps above it (ps) |
|---|---|---|---|
| rise | 48.92 | 136.6 | 159.0 |
| fall | 37.85 | 168.0 | 206.1 |

Regenerate: `.venv/bin/python char/flop/meta.py dfxtp_2 --lib urow272`.


## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 25.5106 |
| ss_100C_1v60 | 23.9371 |
| ff_n40C_1v95 | 19.7377 |
| tt_100C_1v80 | 73.7173 |

## Devices (schematic netlist)

```
.subckt urow272__dfxtp_2 CLK D VGND VNB VPB VPWR Q
XMNt1 X CKB D VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMPt1 D CLK X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMNck CKB CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMPck VPWR CLK CKB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMNc2a X CLK nc2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMNc2b nc2 M VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMPc2a pc2 CKB X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMPc2b VPWR M pc2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMNm M X VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMPm VPWR X M VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMNt2 Y CLK M VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMPt2 M CKB2 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMNck2 CKB2 CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMPck2 VPWR CLK CKB2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMNc4a Y CKB2 nc4 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMNc4b nc4 Q VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.45 nf=1 m=1
XMPc4a pc4 CLK Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMPc4b VPWR Q pc4 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.72 nf=1 m=1
XMNs Q Y VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.8 nf=1 m=1
XMPs VPWR Y Q VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.88 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
