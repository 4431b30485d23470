# urow333__xnor2_2

![layout](img/xnor2_2.svg) ![symbol](img/xnor2_2.sym.svg)

Size 6.24 x 3.33 um (13 sites of urow333_site), area 20.7792 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 8.70 |
| B | input | signal | 6.86 |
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
| tt_025C_1v80 | Y | A | (!B) | negative | 2 | 140.4 | 172.4 | 44.26 | 16.01 |
| tt_025C_1v80 | Y | A | (!B) | negative | 10 | 176.5 | 194.4 | 44.55 | 15.67 |
| tt_025C_1v80 | Y | A | (!B) | negative | 40 | 296.6 | 243.6 | 45.17 | 14.62 |
| tt_025C_1v80 | Y | A | (B) | positive | 2 | 92.2 | 116.9 | 3.70 | 44.04 |
| tt_025C_1v80 | Y | A | (B) | positive | 10 | 127.6 | 139.1 | 4.13 | 43.79 |
| tt_025C_1v80 | Y | A | (B) | positive | 40 | 247.2 | 188.3 | 3.75 | 43.90 |
| tt_025C_1v80 | Y | B | (!A) | negative | 2 | 154.5 | 174.8 | 38.71 | 18.98 |
| tt_025C_1v80 | Y | B | (!A) | negative | 10 | 190.6 | 196.9 | 38.98 | 18.62 |
| tt_025C_1v80 | Y | B | (!A) | negative | 40 | 310.6 | 246.0 | 39.59 | 17.90 |
| tt_025C_1v80 | Y | B | (A) | positive | 2 | 90.3 | 98.3 | 6.78 | 35.63 |
| tt_025C_1v80 | Y | B | (A) | positive | 10 | 125.7 | 119.0 | 7.20 | 35.64 |
| tt_025C_1v80 | Y | B | (A) | positive | 40 | 245.2 | 166.6 | 7.30 | 35.83 |
| ss_100C_1v60 | Y | A | (!B) | negative | 2 | 213.1 | 251.2 | 35.99 | 12.54 |
| ss_100C_1v60 | Y | A | (!B) | negative | 10 | 264.1 | 281.2 | 36.18 | 12.73 |
| ss_100C_1v60 | Y | A | (!B) | negative | 40 | 426.2 | 349.1 | 36.69 | 13.04 |
| ss_100C_1v60 | Y | B | (!A) | negative | 2 | 231.5 | 255.0 | 31.80 | 14.79 |
| ss_100C_1v60 | Y | B | (!A) | negative | 10 | 282.5 | 284.9 | 31.98 | 14.86 |
| ss_100C_1v60 | Y | B | (!A) | negative | 40 | 444.5 | 352.9 | 32.47 | 15.18 |
| ff_n40C_1v95 | Y | A | (!B) | negative | 2 | 104.3 | 132.9 | 51.42 | 18.93 |
| ff_n40C_1v95 | Y | A | (!B) | negative | 10 | 132.0 | 150.3 | 51.55 | 18.51 |
| ff_n40C_1v95 | Y | A | (!B) | negative | 40 | 227.0 | 189.5 | 52.31 | 17.86 |
| ff_n40C_1v95 | Y | B | (!A) | negative | 2 | 116.9 | 134.2 | 44.45 | 22.73 |
| ff_n40C_1v95 | Y | B | (!A) | negative | 10 | 144.6 | 151.7 | 44.57 | 22.09 |
| ff_n40C_1v95 | Y | B | (!A) | negative | 40 | 239.6 | 190.8 | 45.28 | 21.45 |
| tt_100C_1v80 | Y | A | (!B) | negative | 2 | 147.2 | 164.7 | 47.37 | 18.92 |
| tt_100C_1v80 | Y | A | (!B) | negative | 10 | 182.6 | 187.0 | 47.31 | 18.02 |
| tt_100C_1v80 | Y | A | (!B) | negative | 40 | 294.8 | 238.9 | 47.71 | 17.43 |
| tt_100C_1v80 | Y | B | (!A) | negative | 2 | 159.8 | 168.0 | 41.44 | 21.73 |
| tt_100C_1v80 | Y | B | (!A) | negative | 10 | 195.1 | 190.3 | 41.36 | 20.79 |
| tt_100C_1v80 | Y | B | (!A) | negative | 40 | 307.3 | 242.2 | 41.72 | 20.20 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.4700 |
| ss_100C_1v60 | 7.7758 |
| ff_n40C_1v95 | 0.4912 |
| tt_100C_1v80 | 55.1648 |

## Devices (schematic netlist)

```
.subckt urow333__xnor2_2 A B VGND VNB VPB VPWR Y
XMN0 n0 AB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN1 Z BB n0 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN2 Z B n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN3 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMP0 VPWR AB pm VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.945 nf=1 m=1
XMP1 pm BB VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.945 nf=1 m=1
XMP2 Z B pm VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.945 nf=1 m=1
XMP3 pm A Z VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.945 nf=1 m=1
XMNI AB A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.26 nf=1 m=1
XMPI VPWR A AB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.89 nf=1 m=1
XMNB BB B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMPB VPWR B BB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.945 nf=1 m=1
XMNO Y Z VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.95 nf=1 m=1
XMPO VPWR Z Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.375 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
