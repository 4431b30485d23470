# urow333__xnor2_1

![layout](img/xnor2_1.svg) ![symbol](img/xnor2_1.sym.svg)

Size 4.32 x 3.33 um (9 sites of urow333_site), area 14.3856 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 5.77 |
| B | input | signal | 7.01 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Y | output | signal |  |

## Function

- Y = (!A&!B) | (A&B)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | Y | A | (!B) | negative | 2 | 67.6 | 38.0 | 21.53 | -0.25 |
| tt_025C_1v80 | Y | A | (!B) | negative | 10 | 165.1 | 75.4 | 21.67 | 0.69 |
| tt_025C_1v80 | Y | A | (!B) | negative | 40 | 530.3 | 209.7 | 21.82 | 1.16 |
| tt_025C_1v80 | Y | A | (B) | positive | 2 | 134.0 | 97.5 | 6.63 | 26.08 |
| tt_025C_1v80 | Y | A | (B) | positive | 10 | 231.8 | 135.5 | 7.00 | 25.75 |
| tt_025C_1v80 | Y | A | (B) | positive | 40 | 595.8 | 270.9 | 7.24 | 25.54 |
| tt_025C_1v80 | Y | B | (!A) | negative | 2 | 77.1 | 39.0 | 20.45 | -2.50 |
| tt_025C_1v80 | Y | B | (!A) | negative | 10 | 176.1 | 77.8 | 20.78 | -1.89 |
| tt_025C_1v80 | Y | B | (!A) | negative | 40 | 542.6 | 213.8 | 21.06 | -1.39 |
| tt_025C_1v80 | Y | B | (A) | positive | 2 | 100.9 | 82.0 | -0.92 | 21.53 |
| tt_025C_1v80 | Y | B | (A) | positive | 10 | 196.7 | 120.1 | -0.82 | 21.40 |
| tt_025C_1v80 | Y | B | (A) | positive | 40 | 558.3 | 253.9 | -0.57 | 21.31 |
| ss_100C_1v60 | Y | A | (!B) | negative | 2 | 87.9 | 60.9 | 17.57 | 0.20 |
| ss_100C_1v60 | Y | A | (!B) | negative | 10 | 216.0 | 121.8 | 17.82 | 0.95 |
| ss_100C_1v60 | Y | A | (!B) | negative | 40 | 696.5 | 343.8 | 17.68 | 1.10 |
| ss_100C_1v60 | Y | B | (!A) | negative | 2 | 103.0 | 61.7 | 16.73 | -1.39 |
| ss_100C_1v60 | Y | B | (!A) | negative | 10 | 231.2 | 125.7 | 17.10 | -0.66 |
| ss_100C_1v60 | Y | B | (!A) | negative | 40 | 712.7 | 350.5 | 16.93 | -0.45 |
| ff_n40C_1v95 | Y | A | (!B) | negative | 2 | 57.7 | 25.8 | 24.57 | -1.80 |
| ff_n40C_1v95 | Y | A | (!B) | negative | 10 | 141.0 | 52.4 | 24.83 | -0.93 |
| ff_n40C_1v95 | Y | A | (!B) | negative | 40 | 455.6 | 144.8 | 25.01 | -0.13 |
| ff_n40C_1v95 | Y | B | (!A) | negative | 2 | 65.5 | 27.3 | 23.33 | -5.11 |
| ff_n40C_1v95 | Y | B | (!A) | negative | 10 | 150.6 | 54.5 | 23.88 | -4.71 |
| ff_n40C_1v95 | Y | B | (!A) | negative | 40 | 466.7 | 147.9 | 24.26 | -3.66 |
| tt_100C_1v80 | Y | A | (!B) | negative | 2 | 61.0 | 41.9 | 22.35 | 0.81 |
| tt_100C_1v80 | Y | A | (!B) | negative | 10 | 149.0 | 84.3 | 22.52 | 1.36 |
| tt_100C_1v80 | Y | A | (!B) | negative | 40 | 482.3 | 237.6 | 22.48 | 0.93 |
| tt_100C_1v80 | Y | B | (!A) | negative | 2 | 72.0 | 44.2 | 21.46 | -1.25 |
| tt_100C_1v80 | Y | B | (!A) | negative | 10 | 162.1 | 87.9 | 21.85 | -0.99 |
| tt_100C_1v80 | Y | B | (!A) | negative | 40 | 496.6 | 242.8 | 21.93 | -1.67 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.9279 |
| ss_100C_1v60 | 4.7601 |
| ff_n40C_1v95 | 0.3213 |
| tt_100C_1v80 | 34.4692 |

## Devices (schematic netlist)

```
.subckt urow333__xnor2_1 A B VGND VNB VPB VPWR Y
XMN0 n0 AB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN1 Y B n0 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN2 Y BB n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN3 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMP0 VPWR AB pm VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.945 nf=1 m=1
XMP1 pm B VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.945 nf=1 m=1
XMP2 Y BB pm VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.945 nf=1 m=1
XMP3 pm A Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.945 nf=1 m=1
XMNI AB A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMPI VPWR A AB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.945 nf=1 m=1
XMNB BB B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMPB VPWR B BB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.945 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
