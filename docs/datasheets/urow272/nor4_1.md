# urow272__nor4_1

![layout](img/nor4_1.svg) ![symbol](img/nor4_1.sym.svg)

Size 2.76 x 2.72 um (6 sites of urow272_site), area 7.5072 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 2.71 |
| B | input | signal | 2.72 |
| C | input | signal | 2.73 |
| D | input | signal | 2.77 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Y | output | signal |  |

## Function

- Y = (!A&!B&!C&!D)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | Y | A | - | negative | 2 | 191.4 | 46.2 | 15.96 | 2.90 |
| tt_025C_1v80 | Y | A | - | negative | 10 | 384.9 | 86.2 | 15.58 | 2.92 |
| tt_025C_1v80 | Y | A | - | negative | 40 | 1103.1 | 223.2 | 15.43 | 2.44 |
| tt_025C_1v80 | Y | B | - | negative | 2 | 181.6 | 46.9 | 14.10 | 1.94 |
| tt_025C_1v80 | Y | B | - | negative | 10 | 375.1 | 85.1 | 13.87 | 1.98 |
| tt_025C_1v80 | Y | B | - | negative | 40 | 1093.5 | 219.2 | 13.95 | 1.47 |
| tt_025C_1v80 | Y | C | - | negative | 2 | 156.9 | 44.7 | 12.22 | 0.01 |
| tt_025C_1v80 | Y | C | - | negative | 10 | 350.6 | 80.8 | 11.99 | 0.11 |
| tt_025C_1v80 | Y | C | - | negative | 40 | 1068.8 | 212.8 | 12.09 | -0.40 |
| tt_025C_1v80 | Y | D | - | negative | 2 | 114.1 | 38.1 | 10.24 | -1.79 |
| tt_025C_1v80 | Y | D | - | negative | 10 | 308.7 | 73.8 | 10.09 | -1.32 |
| tt_025C_1v80 | Y | D | - | negative | 40 | 1027.8 | 205.3 | 10.22 | -1.77 |
| ss_100C_1v60 | Y | A | - | negative | 2 | 263.3 | 73.1 | 13.20 | 2.96 |
| ss_100C_1v60 | Y | A | - | negative | 10 | 520.7 | 138.0 | 13.14 | 2.93 |
| ss_100C_1v60 | Y | A | - | negative | 40 | 1477.4 | 358.7 | 13.64 | 2.66 |
| ss_100C_1v60 | Y | B | - | negative | 2 | 250.2 | 73.6 | 11.65 | 2.07 |
| ss_100C_1v60 | Y | B | - | negative | 10 | 507.3 | 135.1 | 11.32 | 2.06 |
| ss_100C_1v60 | Y | B | - | negative | 40 | 1464.6 | 351.1 | 12.02 | 1.76 |
| ss_100C_1v60 | Y | C | - | negative | 2 | 215.8 | 68.7 | 10.10 | 0.39 |
| ss_100C_1v60 | Y | C | - | negative | 10 | 473.3 | 126.9 | 9.79 | 0.42 |
| ss_100C_1v60 | Y | C | - | negative | 40 | 1430.5 | 339.9 | 10.48 | 0.15 |
| ss_100C_1v60 | Y | D | - | negative | 2 | 155.8 | 57.2 | 8.49 | -1.19 |
| ss_100C_1v60 | Y | D | - | negative | 10 | 414.4 | 114.6 | 8.22 | -0.86 |
| ss_100C_1v60 | Y | D | - | negative | 40 | 1372.3 | 327.0 | 8.94 | -1.07 |
| ff_n40C_1v95 | Y | A | - | negative | 2 | 152.8 | 33.3 | 17.95 | 2.52 |
| ff_n40C_1v95 | Y | A | - | negative | 10 | 312.4 | 61.4 | 18.05 | 2.56 |
| ff_n40C_1v95 | Y | A | - | negative | 40 | 904.1 | 158.4 | 17.54 | 2.68 |
| ff_n40C_1v95 | Y | B | - | negative | 2 | 144.6 | 33.9 | 15.85 | 1.57 |
| ff_n40C_1v95 | Y | B | - | negative | 10 | 304.4 | 61.1 | 15.97 | 1.63 |
| ff_n40C_1v95 | Y | B | - | negative | 40 | 896.0 | 155.9 | 15.56 | 1.70 |
| ff_n40C_1v95 | Y | C | - | negative | 2 | 125.3 | 32.6 | 13.76 | -0.49 |
| ff_n40C_1v95 | Y | C | - | negative | 10 | 284.8 | 58.5 | 13.88 | -0.36 |
| ff_n40C_1v95 | Y | C | - | negative | 40 | 876.6 | 151.8 | 13.45 | -0.29 |
| ff_n40C_1v95 | Y | D | - | negative | 2 | 91.8 | 27.8 | 11.54 | -2.38 |
| ff_n40C_1v95 | Y | D | - | negative | 10 | 251.9 | 53.9 | 11.71 | -1.84 |
| ff_n40C_1v95 | Y | D | - | negative | 40 | 844.4 | 146.8 | 11.36 | -1.70 |
| tt_100C_1v80 | Y | A | - | negative | 2 | 180.5 | 51.5 | 17.09 | 3.79 |
| tt_100C_1v80 | Y | A | - | negative | 10 | 355.6 | 96.2 | 17.28 | 3.83 |
| tt_100C_1v80 | Y | A | - | negative | 40 | 1004.0 | 248.0 | 17.71 | 4.47 |
| tt_100C_1v80 | Y | B | - | negative | 2 | 170.0 | 52.2 | 14.93 | 2.58 |
| tt_100C_1v80 | Y | B | - | negative | 10 | 345.2 | 94.6 | 15.12 | 2.64 |
| tt_100C_1v80 | Y | B | - | negative | 40 | 993.8 | 242.8 | 15.51 | 3.24 |
| tt_100C_1v80 | Y | C | - | negative | 2 | 144.7 | 49.1 | 12.77 | 0.39 |
| tt_100C_1v80 | Y | C | - | negative | 10 | 320.0 | 89.0 | 12.96 | 0.51 |
| tt_100C_1v80 | Y | C | - | negative | 40 | 968.9 | 235.1 | 13.35 | 1.05 |
| tt_100C_1v80 | Y | D | - | negative | 2 | 102.4 | 41.1 | 10.54 | -1.58 |
| tt_100C_1v80 | Y | D | - | negative | 10 | 278.2 | 80.6 | 10.77 | -1.09 |
| tt_100C_1v80 | Y | D | - | negative | 40 | 927.4 | 226.3 | 11.22 | -0.49 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.1416 |
| ss_100C_1v60 | 0.6555 |
| ff_n40C_1v95 | 0.0963 |
| tt_100C_1v80 | 3.9373 |

## Devices (schematic netlist)

```
.subckt urow272__nor4_1 A B C D VGND VNB VPB VPWR Y
XMN0_0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN0_1 Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN0_2 Y C VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN0_3 Y D VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMP0_0 n1 D Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_1 n2 C n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_2 n3 B n2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_3 VPWR A n3 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
