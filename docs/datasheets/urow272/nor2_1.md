# urow272__nor2_1

![layout](img/nor2_1.svg) ![symbol](img/nor2_1.sym.svg)

Size 1.84 x 2.72 um (4 sites of urow272_site), area 5.0048 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 2.96 |
| B | input | signal | 3.01 |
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
| tt_025C_1v80 | Y | A | - | negative | 2 | 82.4 | 30.3 | 11.71 | -0.84 |
| tt_025C_1v80 | Y | A | - | negative | 10 | 176.4 | 53.5 | 11.74 | -1.56 |
| tt_025C_1v80 | Y | A | - | negative | 40 | 523.9 | 136.0 | 11.90 | -1.37 |
| tt_025C_1v80 | Y | B | - | negative | 2 | 69.9 | 26.6 | 9.60 | -1.88 |
| tt_025C_1v80 | Y | B | - | negative | 10 | 164.3 | 50.0 | 9.74 | -2.11 |
| tt_025C_1v80 | Y | B | - | negative | 40 | 512.4 | 132.0 | 9.97 | -1.92 |
| ss_100C_1v60 | Y | A | - | negative | 2 | 109.5 | 43.6 | 9.43 | -0.44 |
| ss_100C_1v60 | Y | A | - | negative | 10 | 232.2 | 78.0 | 9.61 | -0.51 |
| ss_100C_1v60 | Y | A | - | negative | 40 | 687.7 | 202.8 | 9.31 | -0.40 |
| ss_100C_1v60 | Y | B | - | negative | 2 | 92.5 | 38.4 | 7.74 | -1.51 |
| ss_100C_1v60 | Y | B | - | negative | 10 | 216.3 | 72.1 | 8.00 | -1.11 |
| ss_100C_1v60 | Y | B | - | negative | 40 | 672.2 | 196.2 | 7.79 | -1.01 |
| ff_n40C_1v95 | Y | A | - | negative | 2 | 68.9 | 22.0 | 14.01 | -1.22 |
| ff_n40C_1v95 | Y | A | - | negative | 10 | 149.4 | 40.3 | 13.11 | -1.26 |
| ff_n40C_1v95 | Y | A | - | negative | 40 | 447.5 | 100.6 | 13.67 | -2.42 |
| ff_n40C_1v95 | Y | B | - | negative | 2 | 58.6 | 18.9 | 11.69 | -2.08 |
| ff_n40C_1v95 | Y | B | - | negative | 10 | 139.3 | 37.8 | 10.87 | -1.69 |
| ff_n40C_1v95 | Y | B | - | negative | 40 | 437.6 | 97.9 | 11.50 | -2.81 |
| tt_100C_1v80 | Y | A | - | negative | 2 | 76.1 | 32.8 | 12.06 | -1.07 |
| tt_100C_1v80 | Y | A | - | negative | 10 | 162.1 | 58.4 | 12.32 | -0.80 |
| tt_100C_1v80 | Y | A | - | negative | 40 | 479.1 | 150.0 | 12.45 | -0.70 |
| tt_100C_1v80 | Y | B | - | negative | 2 | 64.2 | 28.4 | 9.78 | -2.11 |
| tt_100C_1v80 | Y | B | - | negative | 10 | 150.1 | 54.1 | 10.05 | -1.50 |
| tt_100C_1v80 | Y | B | - | negative | 40 | 467.5 | 145.3 | 10.24 | -1.39 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.2227 |
| ss_100C_1v60 | 1.2342 |
| ff_n40C_1v95 | 0.0849 |
| tt_100C_1v80 | 8.4334 |

## Devices (schematic netlist)

```
.subckt urow272__nor2_1 A B VGND VNB VPB VPWR Y
XMN0_0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_1 Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMP0_0 n1 B Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_1 VPWR A n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
