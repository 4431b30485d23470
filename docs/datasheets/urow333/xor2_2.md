# urow333__xor2_2

![layout](img/xor2_2.svg) ![symbol](img/xor2_2.sym.svg)

Size 6.24 x 3.33 um (13 sites of urow333_site), area 20.7792 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 8.60 |
| B | input | signal | 6.83 |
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
| tt_025C_1v80 | X | A | (!B) | positive | 2 | 98.0 | 111.8 | 6.29 | 40.81 |
| tt_025C_1v80 | X | A | (!B) | positive | 10 | 140.6 | 134.0 | 5.88 | 40.76 |
| tt_025C_1v80 | X | A | (!B) | positive | 40 | 288.3 | 182.9 | 6.49 | 40.88 |
| tt_025C_1v80 | X | A | (B) | negative | 2 | 143.3 | 169.4 | 41.75 | 17.94 |
| tt_025C_1v80 | X | A | (B) | negative | 10 | 186.4 | 191.4 | 42.07 | 16.83 |
| tt_025C_1v80 | X | A | (B) | negative | 40 | 334.4 | 240.0 | 42.77 | 16.63 |
| tt_025C_1v80 | X | B | (!A) | positive | 2 | 102.4 | 118.9 | 10.26 | 34.99 |
| tt_025C_1v80 | X | B | (!A) | positive | 10 | 145.6 | 140.9 | 9.86 | 34.92 |
| tt_025C_1v80 | X | B | (!A) | positive | 40 | 294.0 | 189.5 | 10.48 | 35.03 |
| tt_025C_1v80 | X | B | (A) | negative | 2 | 145.8 | 147.1 | 32.66 | 15.41 |
| tt_025C_1v80 | X | B | (A) | negative | 10 | 188.3 | 169.1 | 33.07 | 14.66 |
| tt_025C_1v80 | X | B | (A) | negative | 40 | 335.8 | 217.8 | 33.92 | 14.45 |
| ss_100C_1v60 | X | A | (!B) | positive | 2 | 153.5 | 162.5 | 4.95 | 32.15 |
| ss_100C_1v60 | X | A | (!B) | positive | 10 | 213.4 | 192.6 | 5.65 | 32.41 |
| ss_100C_1v60 | X | A | (!B) | positive | 40 | 415.3 | 260.0 | 6.29 | 32.77 |
| ss_100C_1v60 | X | B | (!A) | positive | 2 | 160.6 | 171.8 | 8.60 | 27.60 |
| ss_100C_1v60 | X | B | (!A) | positive | 10 | 221.8 | 201.8 | 9.29 | 27.86 |
| ss_100C_1v60 | X | B | (!A) | positive | 40 | 425.2 | 268.9 | 9.78 | 28.16 |
| ff_n40C_1v95 | X | A | (!B) | positive | 2 | 68.5 | 86.9 | 5.43 | 49.28 |
| ff_n40C_1v95 | X | A | (!B) | positive | 10 | 100.2 | 104.5 | 6.00 | 48.34 |
| ff_n40C_1v95 | X | A | (!B) | positive | 40 | 212.5 | 143.3 | 7.79 | 48.01 |
| ff_n40C_1v95 | X | B | (!A) | positive | 2 | 72.1 | 93.6 | 9.81 | 42.02 |
| ff_n40C_1v95 | X | B | (!A) | positive | 10 | 104.2 | 110.9 | 10.18 | 41.17 |
| ff_n40C_1v95 | X | B | (!A) | positive | 40 | 216.7 | 149.4 | 11.54 | 40.83 |
| tt_100C_1v80 | X | A | (!B) | positive | 2 | 102.3 | 103.8 | 6.69 | 43.68 |
| tt_100C_1v80 | X | A | (!B) | positive | 10 | 142.8 | 126.3 | 7.00 | 43.10 |
| tt_100C_1v80 | X | A | (!B) | positive | 40 | 278.9 | 177.9 | 9.34 | 42.82 |
| tt_100C_1v80 | X | B | (!A) | positive | 2 | 109.2 | 112.8 | 11.10 | 37.60 |
| tt_100C_1v80 | X | B | (!A) | positive | 10 | 150.6 | 135.2 | 11.20 | 37.07 |
| tt_100C_1v80 | X | B | (!A) | positive | 40 | 287.5 | 186.6 | 12.94 | 36.74 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.3473 |
| ss_100C_1v60 | 7.1435 |
| ff_n40C_1v95 | 0.4664 |
| tt_100C_1v80 | 50.5185 |

## Devices (schematic netlist)

```
.subckt urow333__xor2_2 A B VGND VNB VPB VPWR X
XMN0 n0 AB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN1 Z B n0 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN2 Z BB n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN3 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMP0 VPWR AB pm VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.945 nf=1 m=1
XMP1 pm B VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.945 nf=1 m=1
XMP2 Z BB pm VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.945 nf=1 m=1
XMP3 pm A Z VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.945 nf=1 m=1
XMNI AB A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.26 nf=1 m=1
XMPI VPWR A AB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.89 nf=1 m=1
XMNB BB B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMPB VPWR B BB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.945 nf=1 m=1
XMNO X Z VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.95 nf=1 m=1
XMPO VPWR Z X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.125 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
