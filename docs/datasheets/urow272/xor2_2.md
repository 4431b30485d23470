# urow272__xor2_2

![layout](img/xor2_2.svg) ![symbol](img/xor2_2.sym.svg)

Size 6.44 x 2.72 um (14 sites of urow272_site), area 17.5168 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 6.45 |
| B | input | signal | 5.28 |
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
| tt_025C_1v80 | X | A | (!B) | positive | 2 | 110.3 | 109.2 | 3.23 | 30.75 |
| tt_025C_1v80 | X | A | (!B) | positive | 10 | 164.1 | 137.1 | 3.31 | 30.94 |
| tt_025C_1v80 | X | A | (!B) | positive | 40 | 348.8 | 199.8 | 4.02 | 31.09 |
| tt_025C_1v80 | X | A | (B) | negative | 2 | 163.1 | 175.2 | 33.41 | 11.82 |
| tt_025C_1v80 | X | A | (B) | negative | 10 | 217.8 | 203.0 | 33.69 | 11.68 |
| tt_025C_1v80 | X | A | (B) | negative | 40 | 403.2 | 265.6 | 34.17 | 11.81 |
| tt_025C_1v80 | X | B | (!A) | positive | 2 | 119.5 | 123.2 | 7.05 | 26.35 |
| tt_025C_1v80 | X | B | (!A) | positive | 10 | 174.3 | 150.9 | 7.16 | 26.53 |
| tt_025C_1v80 | X | B | (!A) | positive | 40 | 360.0 | 213.4 | 7.73 | 26.66 |
| tt_025C_1v80 | X | B | (A) | negative | 2 | 157.7 | 151.9 | 25.22 | 9.59 |
| tt_025C_1v80 | X | B | (A) | negative | 10 | 211.5 | 179.6 | 25.61 | 9.68 |
| tt_025C_1v80 | X | B | (A) | negative | 40 | 396.0 | 242.3 | 26.22 | 9.81 |
| ss_100C_1v60 | X | A | (!B) | positive | 2 | 181.0 | 161.2 | 3.65 | 24.31 |
| ss_100C_1v60 | X | A | (!B) | positive | 10 | 258.6 | 200.3 | 3.51 | 24.52 |
| ss_100C_1v60 | X | A | (!B) | positive | 40 | 514.3 | 290.5 | 4.05 | 26.40 |
| ss_100C_1v60 | X | B | (!A) | positive | 2 | 197.6 | 180.6 | 6.91 | 20.84 |
| ss_100C_1v60 | X | B | (!A) | positive | 10 | 277.1 | 219.6 | 6.73 | 21.05 |
| ss_100C_1v60 | X | B | (!A) | positive | 40 | 535.3 | 309.8 | 7.20 | 22.47 |
| ff_n40C_1v95 | X | A | (!B) | positive | 2 | 75.5 | 80.8 | 2.80 | 36.70 |
| ff_n40C_1v95 | X | A | (!B) | positive | 10 | 115.5 | 101.9 | 3.15 | 36.39 |
| ff_n40C_1v95 | X | A | (!B) | positive | 40 | 255.7 | 149.6 | 2.78 | 36.41 |
| ff_n40C_1v95 | X | B | (!A) | positive | 2 | 82.3 | 91.7 | 7.12 | 31.34 |
| ff_n40C_1v95 | X | B | (!A) | positive | 10 | 122.9 | 112.7 | 7.28 | 31.07 |
| ff_n40C_1v95 | X | B | (!A) | positive | 40 | 263.6 | 160.3 | 7.12 | 31.07 |
| tt_100C_1v80 | X | A | (!B) | positive | 2 | 114.9 | 101.9 | 4.30 | 32.93 |
| tt_100C_1v80 | X | A | (!B) | positive | 10 | 166.4 | 130.5 | 4.60 | 31.73 |
| tt_100C_1v80 | X | A | (!B) | positive | 40 | 337.1 | 197.3 | 4.80 | 32.31 |
| tt_100C_1v80 | X | B | (!A) | positive | 2 | 127.5 | 117.2 | 8.49 | 28.34 |
| tt_100C_1v80 | X | B | (!A) | positive | 10 | 180.4 | 145.7 | 8.55 | 27.48 |
| tt_100C_1v80 | X | B | (!A) | positive | 40 | 352.4 | 212.4 | 8.69 | 27.76 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.9143 |
| ss_100C_1v60 | 4.9766 |
| ff_n40C_1v95 | 0.3545 |
| tt_100C_1v80 | 33.1680 |

## Devices (schematic netlist)

```
.subckt urow272__xor2_2 A B VGND VNB VPB VPWR X
XMN0 n0 AB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN1 Z B n0 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN2 Z BB n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN3 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMP0 VPWR AB pm VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.755 nf=1 m=1
XMP1 pm B VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.755 nf=1 m=1
XMP2 Z BB pm VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.755 nf=1 m=1
XMP3 pm A Z VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.755 nf=1 m=1
XMNI AB A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 m=1
XMPI VPWR A AB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.51 nf=1 m=1
XMNB BB B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMPB VPWR B BB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.755 nf=1 m=1
XMNO X Z VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.3 nf=1 m=1
XMPO VPWR Z X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
