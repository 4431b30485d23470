# urow333__nor2b_1

![layout](img/nor2b_1.svg) ![symbol](img/nor2b_1.sym.svg)

Size 2.88 x 3.33 um (6 sites of urow333_site), area 9.5904 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 3.65 |
| B_N | input | signal | 4.24 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Y | output | signal |  |

## Function

- Y = (!A&B_N)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | Y | A | - | negative | 2 | 63.1 | 29.5 | 11.01 | -2.74 |
| tt_025C_1v80 | Y | A | - | negative | 10 | 137.6 | 53.3 | 11.07 | -2.46 |
| tt_025C_1v80 | Y | A | - | negative | 40 | 412.5 | 138.5 | 11.61 | -1.58 |
| tt_025C_1v80 | Y | B_N | - | positive | 2 | 89.2 | 73.2 | 8.62 | 20.35 |
| tt_025C_1v80 | Y | B_N | - | positive | 10 | 163.4 | 97.9 | 8.43 | 20.37 |
| tt_025C_1v80 | Y | B_N | - | positive | 40 | 437.6 | 183.5 | 9.32 | 20.55 |
| ss_100C_1v60 | Y | A | - | negative | 2 | 83.1 | 42.6 | 9.23 | -2.08 |
| ss_100C_1v60 | Y | A | - | negative | 10 | 180.7 | 77.7 | 9.41 | -1.09 |
| ss_100C_1v60 | Y | A | - | negative | 40 | 540.5 | 206.8 | 9.31 | -1.22 |
| ss_100C_1v60 | Y | B_N | - | positive | 2 | 124.1 | 102.0 | 7.17 | 16.90 |
| ss_100C_1v60 | Y | B_N | - | positive | 10 | 221.0 | 138.8 | 7.83 | 16.97 |
| ss_100C_1v60 | Y | B_N | - | positive | 40 | 580.2 | 268.8 | 7.71 | 16.81 |
| ff_n40C_1v95 | Y | A | - | negative | 2 | 52.5 | 21.2 | 12.39 | -4.08 |
| ff_n40C_1v95 | Y | A | - | negative | 10 | 115.3 | 40.1 | 12.72 | -2.47 |
| ff_n40C_1v95 | Y | A | - | negative | 40 | 348.4 | 102.2 | 13.01 | -2.36 |
| ff_n40C_1v95 | Y | B_N | - | positive | 2 | 69.4 | 58.6 | 8.14 | 23.15 |
| ff_n40C_1v95 | Y | B_N | - | positive | 10 | 132.4 | 77.0 | 9.66 | 23.34 |
| ff_n40C_1v95 | Y | B_N | - | positive | 40 | 365.1 | 139.7 | 9.85 | 23.28 |
| tt_100C_1v80 | Y | A | - | negative | 2 | 58.1 | 31.7 | 11.65 | -2.51 |
| tt_100C_1v80 | Y | A | - | negative | 10 | 126.5 | 57.9 | 11.89 | -2.15 |
| tt_100C_1v80 | Y | A | - | negative | 40 | 378.9 | 152.4 | 12.14 | -1.54 |
| tt_100C_1v80 | Y | B_N | - | positive | 2 | 86.7 | 74.2 | 9.19 | 21.57 |
| tt_100C_1v80 | Y | B_N | - | positive | 10 | 154.9 | 101.3 | 9.12 | 21.66 |
| tt_100C_1v80 | Y | B_N | - | positive | 40 | 406.9 | 196.3 | 9.75 | 21.73 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.5307 |
| ss_100C_1v60 | 2.6960 |
| ff_n40C_1v95 | 0.1839 |
| tt_100C_1v80 | 21.3197 |

## Devices (schematic netlist)

```
.subckt urow333__nor2b_1 A B_N VGND VNB VPB VPWR Y
XMN0 bi B_N VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMP0 VPWR B_N bi VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMN1_0 Y bi VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMN1_1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.63 nf=1 m=1
XMP1_0 s1n1 A Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP1_1 VPWR bi s1n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
