# urow333__nor2_2

![layout](img/nor2_2.svg) ![symbol](img/nor2_2.sym.svg)

Size 3.36 x 3.33 um (7 sites of urow333_site), area 11.1888 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 6.57 |
| B | input | signal | 6.73 |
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
| tt_025C_1v80 | Y | A | - | negative | 2 | 60.4 | 28.5 | 25.19 | -3.50 |
| tt_025C_1v80 | Y | A | - | negative | 10 | 97.7 | 41.4 | 26.19 | -2.36 |
| tt_025C_1v80 | Y | A | - | negative | 40 | 236.0 | 85.0 | 24.85 | -4.11 |
| tt_025C_1v80 | Y | B | - | negative | 2 | 45.6 | 23.0 | 19.55 | -7.16 |
| tt_025C_1v80 | Y | B | - | negative | 10 | 83.1 | 36.3 | 20.63 | -5.03 |
| tt_025C_1v80 | Y | B | - | negative | 40 | 222.1 | 79.4 | 19.60 | -6.03 |
| ss_100C_1v60 | Y | A | - | negative | 2 | 78.9 | 41.1 | 20.52 | -2.34 |
| ss_100C_1v60 | Y | A | - | negative | 10 | 127.9 | 59.9 | 20.25 | -1.79 |
| ss_100C_1v60 | Y | A | - | negative | 40 | 308.8 | 126.2 | 20.53 | -1.65 |
| ss_100C_1v60 | Y | B | - | negative | 2 | 58.8 | 33.7 | 15.85 | -5.74 |
| ss_100C_1v60 | Y | B | - | negative | 10 | 108.4 | 51.9 | 15.87 | -4.42 |
| ss_100C_1v60 | Y | B | - | negative | 40 | 290.1 | 117.0 | 16.23 | -3.66 |
| ff_n40C_1v95 | Y | A | - | negative | 2 | 50.5 | 20.4 | 28.26 | -5.73 |
| ff_n40C_1v95 | Y | A | - | negative | 10 | 82.2 | 30.8 | 30.52 | -4.35 |
| ff_n40C_1v95 | Y | A | - | negative | 40 | 199.4 | 63.2 | 28.50 | -4.80 |
| ff_n40C_1v95 | Y | B | - | negative | 2 | 38.6 | 15.8 | 22.04 | -9.20 |
| ff_n40C_1v95 | Y | B | - | negative | 10 | 69.9 | 27.0 | 24.25 | -6.74 |
| ff_n40C_1v95 | Y | B | - | negative | 40 | 187.3 | 59.3 | 22.55 | -6.23 |
| tt_100C_1v80 | Y | A | - | negative | 2 | 56.3 | 31.1 | 26.50 | -2.89 |
| tt_100C_1v80 | Y | A | - | negative | 10 | 90.8 | 45.2 | 27.33 | -2.56 |
| tt_100C_1v80 | Y | A | - | negative | 40 | 217.8 | 93.6 | 26.59 | -2.30 |
| tt_100C_1v80 | Y | B | - | negative | 2 | 42.0 | 24.7 | 20.32 | -7.08 |
| tt_100C_1v80 | Y | B | - | negative | 10 | 76.4 | 39.1 | 21.10 | -5.80 |
| tt_100C_1v80 | Y | B | - | negative | 40 | 203.6 | 86.9 | 20.56 | -4.75 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.4648 |
| ss_100C_1v60 | 2.4639 |
| ff_n40C_1v95 | 0.1758 |
| tt_100C_1v80 | 18.9211 |

## Devices (schematic netlist)

```
.subckt urow333__nor2_2 A B VGND VNB VPB VPWR Y
XMN0_0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.26 nf=1 m=1
XMN0_1 Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.26 nf=1 m=1
XMP0_0 n1 B Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 m=1
XMP0_1 VPWR A n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
