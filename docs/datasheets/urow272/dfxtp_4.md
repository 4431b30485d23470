# urow272__dfxtp_4

![layout](img/dfxtp_4.svg) ![symbol](img/dfxtp_4.sym.svg)

Size 12.88 x 2.72 um (28 sites of urow272_site), area 35.0336 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| CLK | input | clock | 9.46 |
| D | input | signal | 7.03 |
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
| tt_025C_1v80 | Q | CLK (rising_edge) | 2 | 153.9 | 199.3 | 46.46 | 61.08 |
| tt_025C_1v80 | Q | CLK (rising_edge) | 10 | 170.5 | 216.8 | 44.55 | 56.13 |
| tt_025C_1v80 | Q | CLK (rising_edge) | 40 | 215.2 | 263.8 | 44.86 | 51.21 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 2 | 244.0 | 342.2 | 36.28 | 41.96 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 10 | 270.9 | 368.4 | 35.79 | 40.14 |
| ss_100C_1v60 | Q | CLK (rising_edge) | 40 | 340.2 | 436.8 | 34.43 | 36.46 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 2 | 109.0 | 133.4 | 55.34 | 81.52 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 10 | 120.3 | 145.6 | 55.24 | 77.26 |
| ff_n40C_1v95 | Q | CLK (rising_edge) | 40 | 152.5 | 179.0 | 53.63 | 66.65 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 2 | 160.2 | 204.0 | 52.64 | 77.64 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 10 | 175.6 | 220.6 | 53.58 | 75.70 |
| tt_100C_1v80 | Q | CLK (rising_edge) | 40 | 219.9 | 266.4 | 50.04 | 65.59 |

## Setup, hold, recovery, removal, pulse width

Both transitions 37.5 ps (interpolated in the 3 x 3 tables at 10, 500, 1500 ps); times from the 50 % point of the clock edge (positive: before it for setup/recovery, after it for hold/removal). Found by bisection in ngspice on the extracted netlist with the pass criteria of docs/characterization.md (10 % delay push-out, 10 % VDD glitch).

| corner | pin | check | related | rise (ps) | fall (ps) |
|---|---|---|---|---|---|
| tt_025C_1v80 | CLK | min_pulse_width | CLK | 243.2 | 141.6 |
| tt_025C_1v80 | D | setup_rising | CLK | 68.6 | 70.2 |
| tt_025C_1v80 | D | hold_rising | CLK | 10.3 | 5.4 |
| ss_100C_1v60 | CLK | min_pulse_width | CLK | 374.3 | 183.7 |
| ss_100C_1v60 | D | setup_rising | CLK | 104.1 | 95.6 |
| ss_100C_1v60 | D | hold_rising | CLK | 2.1 | 8.3 |
| ff_n40C_1v95 | CLK | min_pulse_width | CLK | 181.7 | 118.4 |
| ff_n40C_1v95 | D | setup_rising | CLK | 51.4 | 57.8 |
| ff_n40C_1v95 | D | hold_rising | CLK | 12.2 | 3.5 |
| tt_100C_1v80 | CLK | min_pulse_width | CLK | 245.0 | 137.0 |
| tt_100C_1v80 | D | setup_rising | CLK | 69.1 | 67.0 |
| tt_100C_1v80 | D | hold_rising | CLK | 4.4 | 6.0 |

## Metastability window (tt)

![CLK->Q against data arrival](img/dfxtp_4.meta.svg)

CLK->Q (50 %-50 %, 10 fF, 50 ps 0-100 % edges, extracted netlist, tt) against the time the D edge arrives before the CLK edge; below the capture boundary the old value stays.  Close to the boundary the slave resolves late: CLK->Q grows without bound.

| D edge | capture boundary (ps) | CLK->Q far from it (ps) | CLK->Q 10 ps above it (ps) |
|---|---|---|---|
| rise | 50.62 | 168.3 | 181.8 |
| fall | 48.99 | 215.0 | 245.1 |

Regenerate: `.venv/bin/python char/flop/meta.py dfxtp_4 --lib urow272`.


## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 35.3638 |
| ss_100C_1v60 | 41.8266 |
| ff_n40C_1v95 | 25.2657 |
| tt_100C_1v80 | 108.7024 |

## Devices (schematic netlist)

```
.subckt urow272__dfxtp_4 CLK D VGND VNB VPB VPWR Q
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
XMNs Q Y VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.6 nf=1 m=1
XMPs VPWR Y Q VPB sky130_fd_pr__pfet_01v8 L=0.15 W=5.76 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
