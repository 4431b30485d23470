# urow272__xnor2_1

![layout](img/xnor2_1.svg) ![symbol](img/xnor2_1.sym.svg)

Size 4.14 x 2.72 um (9 sites of urow272_site), area 11.2608 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 4.50 |
| B | input | signal | 5.78 |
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
| tt_025C_1v80 | Y | A | (!B) | negative | 2 | 69.0 | 46.6 | 16.46 | -0.28 |
| tt_025C_1v80 | Y | A | (!B) | negative | 10 | 189.4 | 104.4 | 16.61 | -0.34 |
| tt_025C_1v80 | Y | A | (!B) | negative | 40 | 641.5 | 315.8 | 16.98 | 0.33 |
| tt_025C_1v80 | Y | A | (B) | positive | 2 | 142.1 | 109.4 | 4.86 | 20.78 |
| tt_025C_1v80 | Y | A | (B) | positive | 10 | 262.8 | 168.0 | 4.20 | 20.55 |
| tt_025C_1v80 | Y | A | (B) | positive | 40 | 713.5 | 380.5 | 4.90 | 20.68 |
| tt_025C_1v80 | Y | B | (!A) | negative | 2 | 83.7 | 50.6 | 16.51 | -1.88 |
| tt_025C_1v80 | Y | B | (!A) | negative | 10 | 206.3 | 110.7 | 16.78 | -2.77 |
| tt_025C_1v80 | Y | B | (!A) | negative | 40 | 659.0 | 324.1 | 17.19 | -1.48 |
| tt_025C_1v80 | Y | B | (A) | positive | 2 | 108.7 | 91.3 | -1.39 | 16.96 |
| tt_025C_1v80 | Y | B | (A) | positive | 10 | 227.4 | 149.1 | -2.46 | 16.93 |
| tt_025C_1v80 | Y | B | (A) | positive | 40 | 676.5 | 359.8 | -1.60 | 17.15 |
| ss_100C_1v60 | Y | A | (!B) | negative | 2 | 90.6 | 79.1 | 13.42 | 0.65 |
| ss_100C_1v60 | Y | A | (!B) | negative | 10 | 251.9 | 180.2 | 13.47 | 0.45 |
| ss_100C_1v60 | Y | A | (!B) | negative | 40 | 857.7 | 553.0 | 14.01 | 0.56 |
| ss_100C_1v60 | Y | B | (!A) | negative | 2 | 112.7 | 86.8 | 13.50 | -0.47 |
| ss_100C_1v60 | Y | B | (!A) | negative | 10 | 275.6 | 192.0 | 13.64 | -0.62 |
| ss_100C_1v60 | Y | B | (!A) | negative | 40 | 881.8 | 568.2 | 14.26 | -0.46 |
| ff_n40C_1v95 | Y | A | (!B) | negative | 2 | 55.7 | 31.1 | 19.00 | 0.48 |
| ff_n40C_1v95 | Y | A | (!B) | negative | 10 | 151.5 | 70.2 | 19.17 | -0.65 |
| ff_n40C_1v95 | Y | A | (!B) | negative | 40 | 512.4 | 210.8 | 19.31 | -0.01 |
| ff_n40C_1v95 | Y | B | (!A) | negative | 2 | 67.0 | 34.9 | 19.02 | -1.66 |
| ff_n40C_1v95 | Y | B | (!A) | negative | 10 | 164.7 | 75.0 | 19.38 | -3.30 |
| ff_n40C_1v95 | Y | B | (!A) | negative | 40 | 526.4 | 216.8 | 19.62 | -2.59 |
| tt_100C_1v80 | Y | A | (!B) | negative | 2 | 62.1 | 51.6 | 17.07 | 0.16 |
| tt_100C_1v80 | Y | A | (!B) | negative | 10 | 170.9 | 117.0 | 16.83 | 0.66 |
| tt_100C_1v80 | Y | A | (!B) | negative | 40 | 582.4 | 357.0 | 17.82 | 0.81 |
| tt_100C_1v80 | Y | B | (!A) | negative | 2 | 77.9 | 57.6 | 17.29 | -1.21 |
| tt_100C_1v80 | Y | B | (!A) | negative | 10 | 189.5 | 125.0 | 17.21 | -0.96 |
| tt_100C_1v80 | Y | B | (!A) | negative | 40 | 601.6 | 366.9 | 18.18 | -0.79 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.6612 |
| ss_100C_1v60 | 3.6294 |
| ff_n40C_1v95 | 0.2470 |
| tt_100C_1v80 | 23.8519 |

## Devices (schematic netlist)

```
.subckt urow272__xnor2_1 A B VGND VNB VPB VPWR Y
XMN0 n0 AB VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN1 Y B n0 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN2 Y BB n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN3 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMP0 VPWR AB pm VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.755 nf=1 m=1
XMP1 pm B VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.755 nf=1 m=1
XMP2 Y BB pm VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.755 nf=1 m=1
XMP3 pm A Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.755 nf=1 m=1
XMNI AB A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMPI VPWR A AB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.755 nf=1 m=1
XMNB BB B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMPB VPWR B BB VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.755 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
