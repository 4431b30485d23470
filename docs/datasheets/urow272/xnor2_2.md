# urow272__xnor2_2

![layout](img/xnor2_2.svg) ![symbol](img/xnor2_2.sym.svg)

Size 6.44 x 2.72 um (14 sites of urow272_site), area 17.5168 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 6.60 |
| B | input | signal | 5.36 |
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
| tt_025C_1v80 | Y | A | (!B) | negative | 2 | 160.3 | 178.1 | 35.18 | 11.40 |
| tt_025C_1v80 | Y | A | (!B) | negative | 10 | 207.1 | 205.9 | 35.26 | 11.42 |
| tt_025C_1v80 | Y | A | (!B) | negative | 40 | 360.4 | 269.2 | 35.91 | 12.65 |
| tt_025C_1v80 | Y | A | (B) | positive | 2 | 104.9 | 114.4 | 2.35 | 33.04 |
| tt_025C_1v80 | Y | A | (B) | positive | 10 | 150.7 | 142.3 | 2.71 | 32.96 |
| tt_025C_1v80 | Y | A | (B) | positive | 40 | 303.1 | 205.6 | 4.46 | 33.36 |
| tt_025C_1v80 | Y | B | (!A) | negative | 2 | 171.2 | 179.8 | 30.69 | 12.79 |
| tt_025C_1v80 | Y | B | (!A) | negative | 10 | 217.9 | 207.7 | 30.77 | 12.79 |
| tt_025C_1v80 | Y | B | (!A) | negative | 40 | 371.3 | 271.0 | 31.37 | 13.73 |
| tt_025C_1v80 | Y | B | (A) | positive | 2 | 104.5 | 101.5 | 4.45 | 27.34 |
| tt_025C_1v80 | Y | B | (A) | positive | 10 | 150.3 | 128.2 | 4.82 | 27.40 |
| tt_025C_1v80 | Y | B | (A) | positive | 40 | 302.6 | 190.2 | 6.78 | 27.76 |
| ss_100C_1v60 | Y | A | (!B) | negative | 2 | 257.5 | 264.5 | 28.55 | 9.05 |
| ss_100C_1v60 | Y | A | (!B) | negative | 10 | 325.8 | 303.7 | 28.79 | 7.94 |
| ss_100C_1v60 | Y | A | (!B) | negative | 40 | 538.2 | 394.8 | 29.13 | 9.56 |
| ss_100C_1v60 | Y | B | (!A) | negative | 2 | 270.3 | 268.5 | 25.12 | 9.96 |
| ss_100C_1v60 | Y | B | (!A) | negative | 10 | 338.6 | 307.6 | 25.33 | 9.14 |
| ss_100C_1v60 | Y | B | (!A) | negative | 40 | 551.0 | 398.9 | 25.68 | 10.47 |
| ff_n40C_1v95 | Y | A | (!B) | negative | 2 | 113.2 | 129.5 | 40.76 | 13.68 |
| ff_n40C_1v95 | Y | A | (!B) | negative | 10 | 147.4 | 150.7 | 40.85 | 13.40 |
| ff_n40C_1v95 | Y | A | (!B) | negative | 40 | 262.9 | 198.8 | 41.44 | 11.79 |
| ff_n40C_1v95 | Y | B | (!A) | negative | 2 | 122.7 | 130.7 | 35.18 | 15.48 |
| ff_n40C_1v95 | Y | B | (!A) | negative | 10 | 156.8 | 152.0 | 35.26 | 15.04 |
| ff_n40C_1v95 | Y | B | (!A) | negative | 40 | 272.3 | 200.1 | 35.80 | 13.87 |
| tt_100C_1v80 | Y | A | (!B) | negative | 2 | 168.3 | 170.6 | 37.71 | 13.78 |
| tt_100C_1v80 | Y | A | (!B) | negative | 10 | 213.8 | 199.1 | 37.45 | 12.17 |
| tt_100C_1v80 | Y | A | (!B) | negative | 40 | 355.9 | 266.5 | 37.74 | 12.87 |
| tt_100C_1v80 | Y | B | (!A) | negative | 2 | 177.6 | 173.4 | 32.92 | 14.92 |
| tt_100C_1v80 | Y | B | (!A) | negative | 10 | 223.1 | 201.9 | 32.68 | 13.64 |
| tt_100C_1v80 | Y | B | (!A) | negative | 40 | 365.1 | 269.4 | 32.93 | 14.11 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.9846 |
| ss_100C_1v60 | 5.5902 |
| ff_n40C_1v95 | 0.3661 |
| tt_100C_1v80 | 36.2027 |

## Devices (schematic netlist)

```
.subckt urow272__xnor2_2 A B VGND VNB VPB VPWR Y
XMN0 n0 AB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN1 Z BB n0 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN2 Z B n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN3 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMP0 VPWR AB pm VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.755 nf=1 m=1
XMP1 pm BB VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.755 nf=1 m=1
XMP2 Z B pm VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.755 nf=1 m=1
XMP3 pm A Z VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.755 nf=1 m=1
XMNI AB A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 m=1
XMPI VPWR A AB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.51 nf=1 m=1
XMNB BB B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMPB VPWR B BB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.755 nf=1 m=1
XMNO Y Z VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.3 nf=1 m=1
XMPO VPWR Z Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.1 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
