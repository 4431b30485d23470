# urow333__nand2b_1

![layout](img/nand2b_1.svg) ![symbol](img/nand2b_1.sym.svg)

Size 2.88 x 3.33 um (6 sites of urow333_site), area 9.5904 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A_N | input | signal | 4.16 |
| B | input | signal | 4.22 |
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
| tt_025C_1v80 | Y | A_N | - | positive | 2 | 65.1 | 72.8 | 10.35 | 22.23 |
| tt_025C_1v80 | Y | A_N | - | positive | 10 | 100.9 | 96.7 | 10.71 | 21.49 |
| tt_025C_1v80 | Y | A_N | - | positive | 40 | 232.7 | 181.3 | 10.25 | 22.36 |
| tt_025C_1v80 | Y | B | - | negative | 2 | 43.3 | 30.2 | 10.32 | -1.46 |
| tt_025C_1v80 | Y | B | - | negative | 10 | 79.4 | 53.7 | 11.26 | -0.47 |
| tt_025C_1v80 | Y | B | - | negative | 40 | 211.8 | 138.0 | 11.66 | -0.73 |
| ss_100C_1v60 | Y | A_N | - | positive | 2 | 89.5 | 102.1 | 8.55 | 17.80 |
| ss_100C_1v60 | Y | A_N | - | positive | 10 | 135.2 | 139.3 | 9.69 | 18.24 |
| ss_100C_1v60 | Y | A_N | - | positive | 40 | 303.5 | 272.5 | 9.07 | 18.38 |
| ss_100C_1v60 | Y | B | - | negative | 2 | 54.3 | 45.2 | 8.58 | -0.98 |
| ss_100C_1v60 | Y | B | - | negative | 10 | 100.4 | 81.3 | 9.02 | 0.46 |
| ss_100C_1v60 | Y | B | - | negative | 40 | 269.1 | 214.5 | 9.55 | 0.19 |
| ff_n40C_1v95 | Y | A_N | - | positive | 2 | 51.4 | 58.2 | 10.63 | 24.83 |
| ff_n40C_1v95 | Y | A_N | - | positive | 10 | 83.6 | 75.6 | 10.62 | 24.67 |
| ff_n40C_1v95 | Y | A_N | - | positive | 40 | 201.7 | 135.4 | 11.04 | 25.07 |
| ff_n40C_1v95 | Y | B | - | negative | 2 | 37.8 | 20.9 | 12.18 | -2.68 |
| ff_n40C_1v95 | Y | B | - | negative | 10 | 70.0 | 39.0 | 12.29 | -2.08 |
| ff_n40C_1v95 | Y | B | - | negative | 40 | 188.6 | 98.5 | 13.11 | -1.48 |
| tt_100C_1v80 | Y | A_N | - | positive | 2 | 64.7 | 73.6 | 11.45 | 25.45 |
| tt_100C_1v80 | Y | A_N | - | positive | 10 | 98.3 | 100.8 | 10.83 | 23.23 |
| tt_100C_1v80 | Y | A_N | - | positive | 40 | 221.6 | 197.5 | 11.04 | 23.58 |
| tt_100C_1v80 | Y | B | - | negative | 2 | 40.6 | 33.1 | 11.10 | -0.66 |
| tt_100C_1v80 | Y | B | - | negative | 10 | 74.3 | 59.7 | 11.51 | -0.41 |
| tt_100C_1v80 | Y | B | - | negative | 40 | 198.1 | 156.2 | 12.07 | 0.01 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.6155 |
| ss_100C_1v60 | 2.9436 |
| ff_n40C_1v95 | 0.2147 |
| tt_100C_1v80 | 23.7341 |

## Devices (schematic netlist)

```
.subckt urow333__nand2b_1 A_N B VGND VNB VPB VPWR Y
XMN0 ai A_N VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMP0 VPWR A_N ai VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMN1_0 Y B s1m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN1_1 s1m1 ai VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMP1_0 VPWR B Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP1_1 VPWR ai Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
