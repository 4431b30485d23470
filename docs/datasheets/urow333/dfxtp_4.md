# urow333__dfxtp_4

![layout](img/dfxtp_4.svg) ![symbol](img/dfxtp_4.sym.svg)

Size 12.96 x 3.33 um (27 sites of urow333_site), area 43.1568 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| CLK | input | clock | 11.77 |
| D | input | signal | 9.87 |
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
| tt_025C_1v80 | Q | CLK (rising_edge) | 2 | 139.9 | 190.1 | 60.72 | 88.94 |
| tt_025C_1v80 | Q | CLK (rising_edge) | 10 | 152.3 | 203.1 | 59.66 | 85.51 |
| tt_025C_1v80 | Q | CLK (rising_edge) | 40 | 187.4 | 239.7 | 58.71 | 76.03 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 2 | 212.7 | 319.0 | 49.85 | 63.13 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 10 | 231.9 | 338.4 | 45.32 | 56.88 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 40 | 284.1 | 390.4 | 47.20 | 54.62 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 2 | 102.3 | 134.8 | 72.46 | 125.94 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 10 | 111.5 | 144.3 | 71.09 | 119.64 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 40 | 138.7 | 171.0 | 69.72 | 105.16 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 2 | 147.1 | 193.5 | 70.94 | 117.34 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 10 | 158.7 | 205.8 | 69.25 | 112.79 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 40 | 193.4 | 241.2 | 65.61 | 100.25 |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 229.0 | 144.5 |
| tt_025C_1v80 | D | setup_rising | CLK | 67.9 | 73.9 |
| tt_025C_1v80 | D | hold_rising | CLK | 14.5 | 5.7 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 346.5 | 184.4 |
| ss_100C_1v60 | D | setup_rising | CLK | 99.5 | 96.0 |
| ss_100C_1v60 | D | hold_rising | CLK | 10.0 | 8.5 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 183.2 | 128.7 |
| ff_n40C_1v95 | D | setup_rising | CLK | 52.9 | 68.1 |
| ff_n40C_1v95 | D | hold_rising | CLK | 16.9 | 3.6 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | 230.2 | 139.6 |
| tt_100C_1v80 | D | setup_rising | CLK | 68.2 | 71.2 |
| tt_100C_1v80 | D | hold_rising | CLK | 9.5 | 5.9 |

## Metastability window (tt)

![CLK->Q against data arrival](img/dfxtp_4.meta.svg)

CLK->Q (50 %-50 %, 10 fF, 50 ps 0-100 % edges, extracted netlist, tt) against the time the D edge arrives before the CLK edge; below the capture boundary the old value stays.  Close to the boundary the slave resolves late: CLK->Q grows without bound.

| D edge | capture boundary (ps) | CLK->Q far from it (ps) | CLK->Q 10 ps above it (ps) |
|---|---|---|---|
| rise | 48.50 | 150.1 | 173.9 |
| fall | 51.90 | 201.4 | 217.0 |

Regenerate: `.venv/bin/python char/flop/meta.py dfxtp_4 --lib urow333`.


## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 49.4473 |
| ss_100C_1v60 | 64.9596 |
| ff_n40C_1v95 | 32.4166 |
| tt_100C_1v80 | 159.8332 |

## Devices (schematic netlist)

```
.subckt urow333__dfxtp_4 CLK D VGND VNB VPB VPWR Q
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
XMNs Q Y VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.4 nf=1 m=1
XMPs VPWR Y Q VPB sky130_fd_pr__pfet_01v8 L=0.15 W=7.2 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
