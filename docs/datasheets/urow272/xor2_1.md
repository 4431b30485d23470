# urow272__xor2_1

![layout](img/xor2_1.svg) ![symbol](img/xor2_1.sym.svg)

Size 4.14 x 2.72 um (9 sites of urow272_site), area 11.2608 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 4.47 |
| B | input | signal | 5.21 |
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
| tt_025C_1v80 | X | A | (!B) | positive | 2 | 140.6 | 110.1 | 2.51 | 22.20 |
| tt_025C_1v80 | X | A | (!B) | positive | 10 | 261.5 | 169.1 | 3.34 | 22.14 |
| tt_025C_1v80 | X | A | (!B) | positive | 40 | 712.4 | 382.0 | 3.38 | 22.39 |
| tt_025C_1v80 | X | A | (B) | negative | 2 | 69.4 | 45.4 | 17.94 | -2.85 |
| tt_025C_1v80 | X | A | (B) | negative | 10 | 189.6 | 102.5 | 18.22 | -1.47 |
| tt_025C_1v80 | X | A | (B) | negative | 40 | 641.6 | 314.0 | 18.55 | -1.32 |
| tt_025C_1v80 | X | B | (!A) | positive | 2 | 142.4 | 112.3 | 3.50 | 21.92 |
| tt_025C_1v80 | X | B | (!A) | positive | 10 | 259.9 | 170.9 | 3.97 | 21.75 |
| tt_025C_1v80 | X | B | (!A) | positive | 40 | 708.0 | 383.2 | 3.75 | 21.86 |
| tt_025C_1v80 | X | B | (A) | negative | 2 | 57.1 | 42.9 | 14.42 | -2.62 |
| tt_025C_1v80 | X | B | (A) | negative | 10 | 168.6 | 99.9 | 14.82 | -1.19 |
| tt_025C_1v80 | X | B | (A) | negative | 40 | 622.0 | 311.5 | 15.32 | -0.94 |
| ss_100C_1v60 | X | A | (!B) | positive | 2 | 199.9 | 174.6 | 2.68 | 18.14 |
| ss_100C_1v60 | X | A | (!B) | positive | 10 | 361.9 | 277.4 | 2.74 | 17.27 |
| ss_100C_1v60 | X | A | (!B) | positive | 40 | 966.8 | 652.1 | 3.03 | 18.45 |
| ss_100C_1v60 | X | B | (!A) | positive | 2 | 202.5 | 176.2 | 3.30 | 18.07 |
| ss_100C_1v60 | X | B | (!A) | positive | 10 | 359.8 | 278.1 | 3.13 | 16.85 |
| ss_100C_1v60 | X | B | (!A) | positive | 40 | 961.4 | 652.1 | 3.27 | 18.64 |
| ff_n40C_1v95 | X | A | (!B) | positive | 2 | 106.3 | 79.9 | 2.86 | 25.44 |
| ff_n40C_1v95 | X | A | (!B) | positive | 10 | 203.1 | 119.6 | 3.98 | 25.27 |
| ff_n40C_1v95 | X | A | (!B) | positive | 40 | 563.1 | 261.2 | 3.35 | 25.00 |
| ff_n40C_1v95 | X | B | (!A) | positive | 2 | 107.6 | 82.3 | 3.77 | 24.95 |
| ff_n40C_1v95 | X | B | (!A) | positive | 10 | 201.7 | 121.7 | 4.83 | 24.65 |
| ff_n40C_1v95 | X | B | (!A) | positive | 40 | 559.4 | 263.0 | 3.82 | 24.28 |
| tt_100C_1v80 | X | A | (!B) | positive | 2 | 134.4 | 116.2 | 3.29 | 23.39 |
| tt_100C_1v80 | X | A | (!B) | positive | 10 | 244.7 | 182.3 | 3.73 | 23.22 |
| tt_100C_1v80 | X | A | (!B) | positive | 40 | 655.7 | 423.1 | 3.72 | 23.47 |
| tt_100C_1v80 | X | B | (!A) | positive | 2 | 136.2 | 117.9 | 4.14 | 23.05 |
| tt_100C_1v80 | X | B | (!A) | positive | 10 | 243.2 | 183.5 | 4.34 | 22.79 |
| tt_100C_1v80 | X | B | (!A) | positive | 40 | 651.7 | 423.8 | 4.08 | 23.03 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.6612 |
| ss_100C_1v60 | 3.6294 |
| ff_n40C_1v95 | 0.2470 |
| tt_100C_1v80 | 23.8520 |

## Devices (schematic netlist)

```
.subckt urow272__xor2_1 A B VGND VNB VPB VPWR X
XMN0 n0 AB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN1 X BB n0 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN2 X B n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN3 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMP0 VPWR AB pm VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.755 nf=1 m=1
XMP1 pm BB VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.755 nf=1 m=1
XMP2 X B pm VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.755 nf=1 m=1
XMP3 pm A X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.755 nf=1 m=1
XMNI AB A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMPI VPWR A AB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.755 nf=1 m=1
XMNB BB B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMPB VPWR B BB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.755 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
