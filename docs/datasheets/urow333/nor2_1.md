# urow333__nor2_1

![layout](img/nor2_1.svg) ![symbol](img/nor2_1.sym.svg)

Size 1.92 x 3.33 um (4 sites of urow333_site), area 6.3936 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 4.20 |
| B | input | signal | 4.22 |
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
| tt_025C_1v80 | Y | A | - | negative | 2 | 78.9 | 25.6 | 14.70 | -1.75 |
| tt_025C_1v80 | Y | A | - | negative | 10 | 153.6 | 41.7 | 15.24 | -1.90 |
| tt_025C_1v80 | Y | A | - | negative | 40 | 429.5 | 95.8 | 15.55 | -1.36 |
| tt_025C_1v80 | Y | B | - | negative | 2 | 66.5 | 22.4 | 12.15 | -3.01 |
| tt_025C_1v80 | Y | B | - | negative | 10 | 141.6 | 38.9 | 12.72 | -2.57 |
| tt_025C_1v80 | Y | B | - | negative | 40 | 418.0 | 92.6 | 13.11 | -2.02 |
| ss_100C_1v60 | Y | A | - | negative | 2 | 105.2 | 36.1 | 12.55 | -0.39 |
| ss_100C_1v60 | Y | A | - | negative | 10 | 203.0 | 58.0 | 12.69 | -0.69 |
| ss_100C_1v60 | Y | A | - | negative | 40 | 563.7 | 136.9 | 12.91 | -0.57 |
| ss_100C_1v60 | Y | B | - | negative | 2 | 88.4 | 32.1 | 10.41 | -1.49 |
| ss_100C_1v60 | Y | B | - | negative | 10 | 186.8 | 53.8 | 10.63 | -1.48 |
| ss_100C_1v60 | Y | B | - | negative | 40 | 548.3 | 132.0 | 10.91 | -1.34 |
| ff_n40C_1v95 | Y | A | - | negative | 2 | 65.0 | 18.3 | 16.61 | -2.50 |
| ff_n40C_1v95 | Y | A | - | negative | 10 | 128.3 | 31.6 | 16.87 | -2.36 |
| ff_n40C_1v95 | Y | A | - | negative | 40 | 362.3 | 72.5 | 17.11 | -2.33 |
| ff_n40C_1v95 | Y | B | - | negative | 2 | 55.1 | 15.4 | 13.84 | -3.33 |
| ff_n40C_1v95 | Y | B | - | negative | 10 | 118.3 | 29.5 | 14.07 | -2.67 |
| ff_n40C_1v95 | Y | B | - | negative | 40 | 352.4 | 70.3 | 14.43 | -2.61 |
| tt_100C_1v80 | Y | A | - | negative | 2 | 73.3 | 27.6 | 16.39 | -1.54 |
| tt_100C_1v80 | Y | A | - | negative | 10 | 142.3 | 45.1 | 15.99 | -1.06 |
| tt_100C_1v80 | Y | A | - | negative | 40 | 395.6 | 105.3 | 16.33 | -0.44 |
| tt_100C_1v80 | Y | B | - | negative | 2 | 61.5 | 23.9 | 13.44 | -2.67 |
| tt_100C_1v80 | Y | B | - | negative | 10 | 130.4 | 41.8 | 13.15 | -1.88 |
| tt_100C_1v80 | Y | B | - | negative | 40 | 384.0 | 101.6 | 13.54 | -1.25 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.2366 |
| ss_100C_1v60 | 1.2454 |
| ff_n40C_1v95 | 0.0916 |
| tt_100C_1v80 | 9.5102 |

## Devices (schematic netlist)

```
.subckt urow333__nor2_1 A B VGND VNB VPB VPWR Y
XMN0_0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_1 Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMP0_0 n1 B Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_1 VPWR A n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
