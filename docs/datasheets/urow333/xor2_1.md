# urow333__xor2_1

![layout](img/xor2_1.svg) ![symbol](img/xor2_1.sym.svg)

Size 4.32 x 3.33 um (9 sites of urow333_site), area 14.3856 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 5.83 |
| B | input | signal | 6.44 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| X | output | signal |  |

## Function

- X = (!A&B) | (A&!B)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | X | A | (!B) | positive | 2 | 132.7 | 98.2 | 5.04 | 28.08 |
| tt_025C_1v80 | X | A | (!B) | positive | 10 | 230.8 | 136.6 | 4.84 | 27.83 |
| tt_025C_1v80 | X | A | (!B) | positive | 40 | 594.9 | 272.2 | 4.86 | 27.60 |
| tt_025C_1v80 | X | A | (B) | negative | 2 | 68.3 | 36.9 | 23.73 | -1.98 |
| tt_025C_1v80 | X | A | (B) | negative | 10 | 165.3 | 73.5 | 23.94 | -1.72 |
| tt_025C_1v80 | X | A | (B) | negative | 40 | 530.5 | 207.7 | 24.07 | -1.55 |
| tt_025C_1v80 | X | B | (!A) | positive | 2 | 131.9 | 97.2 | 6.21 | 26.85 |
| tt_025C_1v80 | X | B | (!A) | positive | 10 | 226.5 | 135.2 | 5.70 | 26.48 |
| tt_025C_1v80 | X | B | (!A) | positive | 40 | 587.2 | 270.4 | 5.30 | 26.14 |
| tt_025C_1v80 | X | B | (A) | negative | 2 | 53.4 | 33.9 | 18.18 | -2.12 |
| tt_025C_1v80 | X | B | (A) | negative | 10 | 140.1 | 70.5 | 18.52 | -1.64 |
| tt_025C_1v80 | X | B | (A) | negative | 40 | 507.4 | 204.8 | 18.83 | -1.35 |
| ss_100C_1v60 | X | A | (!B) | positive | 2 | 184.0 | 146.3 | 3.61 | 22.96 |
| ss_100C_1v60 | X | A | (!B) | positive | 10 | 312.8 | 208.6 | 4.44 | 22.79 |
| ss_100C_1v60 | X | A | (!B) | positive | 40 | 791.9 | 432.4 | 4.44 | 22.27 |
| ss_100C_1v60 | X | B | (!A) | positive | 2 | 182.4 | 143.4 | 4.37 | 22.11 |
| ss_100C_1v60 | X | B | (!A) | positive | 10 | 306.5 | 205.1 | 4.98 | 21.86 |
| ss_100C_1v60 | X | B | (!A) | positive | 40 | 781.4 | 428.3 | 4.68 | 21.31 |
| ff_n40C_1v95 | X | A | (!B) | positive | 2 | 106.6 | 76.3 | 4.79 | 32.25 |
| ff_n40C_1v95 | X | A | (!B) | positive | 10 | 191.3 | 103.2 | 3.38 | 31.81 |
| ff_n40C_1v95 | X | A | (!B) | positive | 40 | 505.0 | 196.6 | 4.20 | 31.61 |
| ff_n40C_1v95 | X | B | (!A) | positive | 2 | 105.7 | 76.1 | 6.10 | 30.66 |
| ff_n40C_1v95 | X | B | (!A) | positive | 10 | 187.8 | 102.8 | 4.52 | 30.06 |
| ff_n40C_1v95 | X | B | (!A) | positive | 40 | 498.4 | 195.8 | 4.82 | 29.74 |
| tt_100C_1v80 | X | A | (!B) | positive | 2 | 126.8 | 102.3 | 5.46 | 29.70 |
| tt_100C_1v80 | X | A | (!B) | positive | 10 | 216.5 | 145.3 | 5.31 | 29.53 |
| tt_100C_1v80 | X | A | (!B) | positive | 40 | 548.9 | 299.5 | 5.80 | 30.31 |
| tt_100C_1v80 | X | B | (!A) | positive | 2 | 126.0 | 100.9 | 6.59 | 28.37 |
| tt_100C_1v80 | X | B | (!A) | positive | 10 | 212.3 | 143.5 | 6.14 | 28.06 |
| tt_100C_1v80 | X | B | (!A) | positive | 40 | 541.5 | 297.2 | 6.30 | 28.60 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.9279 |
| ss_100C_1v60 | 4.7601 |
| ff_n40C_1v95 | 0.3213 |
| tt_100C_1v80 | 34.4692 |

## Devices (schematic netlist)

```
.subckt urow333__xor2_1 A B VGND VNB VPB VPWR X
XMN0 n0 AB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN1 X BB n0 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN2 X B n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN3 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMP0 VPWR AB pm VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.945 nf=1 m=1
XMP1 pm BB VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.945 nf=1 m=1
XMP2 X B pm VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.945 nf=1 m=1
XMP3 pm A X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.945 nf=1 m=1
XMNI AB A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMPI VPWR A AB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.945 nf=1 m=1
XMNB BB B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMPB VPWR B BB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.945 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
