# urow272__nand2b_1

![layout](img/nand2b_1.svg) ![symbol](img/nand2b_1.sym.svg)

Size 2.76 x 2.72 um (6 sites of urow272_site), area 7.5072 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A_N | input | signal | 3.10 |
| B | input | signal | 3.08 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Y | output | signal |  |

## Function

- Y = (!B) | (A_N)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | Y | A_N | - | positive | 2 | 66.8 | 76.5 | 6.60 | 16.66 |
| tt_025C_1v80 | Y | A_N | - | positive | 10 | 111.7 | 112.5 | 7.49 | 16.50 |
| tt_025C_1v80 | Y | A_N | - | positive | 40 | 277.3 | 242.3 | 6.51 | 16.78 |
| tt_025C_1v80 | Y | B | - | negative | 2 | 43.7 | 35.2 | 7.51 | -1.44 |
| tt_025C_1v80 | Y | B | - | negative | 10 | 88.8 | 70.6 | 8.49 | -0.25 |
| tt_025C_1v80 | Y | B | - | negative | 40 | 254.8 | 200.4 | 8.32 | -0.93 |
| ss_100C_1v60 | Y | A_N | - | positive | 2 | 92.7 | 110.3 | 5.42 | 13.37 |
| ss_100C_1v60 | Y | A_N | - | positive | 10 | 150.1 | 169.0 | 5.53 | 13.61 |
| ss_100C_1v60 | Y | A_N | - | positive | 40 | 362.1 | 382.8 | 6.07 | 13.84 |
| ss_100C_1v60 | Y | B | - | negative | 2 | 54.2 | 54.3 | 6.26 | -0.79 |
| ss_100C_1v60 | Y | B | - | negative | 10 | 111.8 | 112.2 | 6.66 | -0.38 |
| ss_100C_1v60 | Y | B | - | negative | 40 | 323.7 | 326.3 | 6.85 | 0.18 |
| ff_n40C_1v95 | Y | A_N | - | positive | 2 | 53.4 | 60.6 | 6.40 | 19.35 |
| ff_n40C_1v95 | Y | A_N | - | positive | 10 | 94.3 | 85.8 | 6.91 | 19.37 |
| ff_n40C_1v95 | Y | A_N | - | positive | 40 | 245.4 | 175.2 | 7.75 | 19.33 |
| ff_n40C_1v95 | Y | B | - | negative | 2 | 38.7 | 24.7 | 9.14 | -2.77 |
| ff_n40C_1v95 | Y | B | - | negative | 10 | 79.8 | 50.2 | 9.17 | -1.84 |
| ff_n40C_1v95 | Y | B | - | negative | 40 | 231.3 | 139.4 | 9.67 | -0.90 |
| tt_100C_1v80 | Y | A_N | - | positive | 2 | 66.4 | 77.7 | 7.07 | 17.10 |
| tt_100C_1v80 | Y | A_N | - | positive | 10 | 108.1 | 118.6 | 6.37 | 18.54 |
| tt_100C_1v80 | Y | A_N | - | positive | 40 | 261.7 | 266.8 | 7.33 | 17.82 |
| tt_100C_1v80 | Y | B | - | negative | 2 | 40.5 | 38.7 | 8.04 | -0.92 |
| tt_100C_1v80 | Y | B | - | negative | 10 | 82.2 | 79.0 | 9.48 | -1.00 |
| tt_100C_1v80 | Y | B | - | negative | 40 | 236.2 | 227.1 | 8.55 | -0.04 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.5747 |
| ss_100C_1v60 | 2.9003 |
| ff_n40C_1v95 | 0.1928 |
| tt_100C_1v80 | 20.9458 |

## Devices (schematic netlist)

```
.subckt urow272__nand2b_1 A_N B VGND VNB VPB VPWR Y
XMN0 ai A_N VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMP0 VPWR A_N ai VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMN1_0 Y B s1m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN1_1 s1m1 ai VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMP1_0 VPWR B Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP1_1 VPWR ai Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
