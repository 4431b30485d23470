# urow272__nor2_4

![layout](img/nor2_4.svg) ![symbol](img/nor2_4.sym.svg)

Size 4.60 x 2.72 um (10 sites of urow272_site), area 12.5120 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 12.14 |
| B | input | signal | 12.15 |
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
| tt_025C_1v80 | Y | A | - | negative | 2 | 55.6 | 22.2 | 37.08 | -8.71 |
| tt_025C_1v80 | Y | A | - | negative | 10 | 79.5 | 29.3 | 42.54 | -7.34 |
| tt_025C_1v80 | Y | A | - | negative | 40 | 167.5 | 51.5 | 40.59 | -8.05 |
| tt_025C_1v80 | Y | B | - | negative | 2 | 41.1 | 17.4 | 27.91 | -14.01 |
| tt_025C_1v80 | Y | B | - | negative | 10 | 64.9 | 25.3 | 33.43 | -11.57 |
| tt_025C_1v80 | Y | B | - | negative | 40 | 153.2 | 47.6 | 31.85 | -10.70 |
| ss_100C_1v60 | Y | A | - | negative | 2 | 72.6 | 32.3 | 30.02 | -5.39 |
| ss_100C_1v60 | Y | A | - | negative | 10 | 104.0 | 41.9 | 35.70 | -5.32 |
| ss_100C_1v60 | Y | A | - | negative | 40 | 219.4 | 74.5 | 33.58 | -3.89 |
| ss_100C_1v60 | Y | B | - | negative | 2 | 52.5 | 26.5 | 22.53 | -10.47 |
| ss_100C_1v60 | Y | B | - | negative | 10 | 84.3 | 36.3 | 28.22 | -9.42 |
| ss_100C_1v60 | Y | B | - | negative | 40 | 200.4 | 68.1 | 26.43 | -6.96 |
| ff_n40C_1v95 | Y | A | - | negative | 2 | 47.1 | 15.2 | 42.44 | -12.01 |
| ff_n40C_1v95 | Y | A | - | negative | 10 | 67.5 | 21.4 | 46.56 | -8.59 |
| ff_n40C_1v95 | Y | A | - | negative | 40 | 142.8 | 38.9 | 45.53 | -12.17 |
| ff_n40C_1v95 | Y | B | - | negative | 2 | 35.4 | 11.0 | 32.60 | -16.82 |
| ff_n40C_1v95 | Y | B | - | negative | 10 | 55.4 | 18.1 | 36.84 | -12.16 |
| ff_n40C_1v95 | Y | B | - | negative | 40 | 130.6 | 36.1 | 35.76 | -13.95 |
| tt_100C_1v80 | Y | A | - | negative | 2 | 51.6 | 24.0 | 39.96 | -7.15 |
| tt_100C_1v80 | Y | A | - | negative | 10 | 73.6 | 31.8 | 37.86 | -4.92 |
| tt_100C_1v80 | Y | A | - | negative | 40 | 154.0 | 56.1 | 42.95 | -5.39 |
| tt_100C_1v80 | Y | B | - | negative | 2 | 37.9 | 18.7 | 29.76 | -13.14 |
| tt_100C_1v80 | Y | B | - | negative | 10 | 59.5 | 27.0 | 28.20 | -9.89 |
| tt_100C_1v80 | Y | B | - | negative | 40 | 139.9 | 51.4 | 33.06 | -9.26 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.8146 |
| ss_100C_1v60 | 4.8689 |
| ff_n40C_1v95 | 0.2504 |
| tt_100C_1v80 | 33.6491 |

## Devices (schematic netlist)

```
.subckt urow272__nor2_4 A B VGND VNB VPB VPWR Y
XMN0_0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.6 nf=1 m=1
XMN0_1 Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.6 nf=1 m=1
XMP0_0 n1 B Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 m=1
XMP0_1 VPWR A n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
