# urow272__nor2_2

![layout](img/nor2_2.svg) ![symbol](img/nor2_2.sym.svg)

Size 2.76 x 2.72 um (6 sites of urow272_site), area 7.5072 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 5.15 |
| B | input | signal | 5.16 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Y | output | signal |  |

## Function

- Y = (!A&!B)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | Y | A | - | negative | 2 | 58.3 | 32.3 | 17.84 | -3.73 |
| tt_025C_1v80 | Y | A | - | negative | 10 | 105.3 | 51.6 | 19.44 | -3.50 |
| tt_025C_1v80 | Y | A | - | negative | 40 | 279.3 | 118.9 | 18.84 | -3.37 |
| tt_025C_1v80 | Y | B | - | negative | 2 | 42.6 | 25.2 | 13.26 | -6.76 |
| tt_025C_1v80 | Y | B | - | negative | 10 | 89.9 | 44.9 | 14.90 | -5.47 |
| tt_025C_1v80 | Y | B | - | negative | 40 | 264.3 | 111.1 | 14.50 | -4.71 |
| ss_100C_1v60 | Y | A | - | negative | 2 | 75.4 | 48.6 | 14.42 | -2.25 |
| ss_100C_1v60 | Y | A | - | negative | 10 | 137.1 | 79.5 | 15.97 | -1.74 |
| ss_100C_1v60 | Y | A | - | negative | 40 | 365.1 | 187.9 | 14.92 | -2.34 |
| ss_100C_1v60 | Y | B | - | negative | 2 | 54.1 | 37.7 | 10.65 | -4.26 |
| ss_100C_1v60 | Y | B | - | negative | 10 | 116.4 | 67.4 | 12.23 | -3.72 |
| ss_100C_1v60 | Y | B | - | negative | 40 | 344.7 | 174.3 | 11.36 | -3.80 |
| ff_n40C_1v95 | Y | A | - | negative | 2 | 49.7 | 23.2 | 22.42 | -7.51 |
| ff_n40C_1v95 | Y | A | - | negative | 10 | 90.1 | 37.9 | 20.48 | -6.89 |
| ff_n40C_1v95 | Y | A | - | negative | 40 | 239.3 | 85.6 | 20.89 | -5.32 |
| ff_n40C_1v95 | Y | B | - | negative | 2 | 36.8 | 17.6 | 17.36 | -10.00 |
| ff_n40C_1v95 | Y | B | - | negative | 10 | 76.9 | 33.2 | 15.46 | -8.72 |
| ff_n40C_1v95 | Y | B | - | negative | 40 | 226.3 | 80.5 | 15.98 | -6.29 |
| tt_100C_1v80 | Y | A | - | negative | 2 | 54.0 | 35.5 | 16.03 | -1.73 |
| tt_100C_1v80 | Y | A | - | negative | 10 | 97.2 | 56.7 | 20.19 | -2.90 |
| tt_100C_1v80 | Y | A | - | negative | 40 | 255.9 | 131.0 | 19.73 | -2.71 |
| tt_100C_1v80 | Y | B | - | negative | 2 | 38.9 | 27.0 | 11.02 | -5.44 |
| tt_100C_1v80 | Y | B | - | negative | 10 | 81.9 | 48.4 | 15.06 | -5.37 |
| tt_100C_1v80 | Y | B | - | negative | 40 | 241.1 | 121.8 | 14.76 | -4.52 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.4378 |
| ss_100C_1v60 | 2.4484 |
| ff_n40C_1v95 | 0.1627 |
| tt_100C_1v80 | 16.7968 |

## Devices (schematic netlist)

```
.subckt urow272__nor2_2 A B VGND VNB VPB VPWR Y
XMN0_0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 m=1
XMN0_1 Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 m=1
XMP0_0 n1 B Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
XMP0_1 VPWR A n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
