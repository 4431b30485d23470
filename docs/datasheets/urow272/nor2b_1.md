# urow272__nor2b_1

![layout](img/nor2b_1.svg) ![symbol](img/nor2b_1.sym.svg)

Size 2.76 x 2.72 um (6 sites of urow272_site), area 7.5072 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 2.73 |
| B_N | input | signal | 3.17 |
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
| tt_025C_1v80 | Y | A | - | negative | 2 | 64.3 | 34.6 | 8.17 | -2.61 |
| tt_025C_1v80 | Y | A | - | negative | 10 | 158.1 | 70.7 | 8.43 | -1.71 |
| tt_025C_1v80 | Y | A | - | negative | 40 | 504.6 | 202.5 | 8.57 | -1.84 |
| tt_025C_1v80 | Y | B_N | - | positive | 2 | 93.3 | 78.9 | 5.93 | 15.42 |
| tt_025C_1v80 | Y | B_N | - | positive | 10 | 186.6 | 115.9 | 6.54 | 15.52 |
| tt_025C_1v80 | Y | B_N | - | positive | 40 | 532.6 | 248.2 | 6.32 | 15.55 |
| ss_100C_1v60 | Y | A | - | negative | 2 | 84.0 | 51.9 | 6.79 | -1.95 |
| ss_100C_1v60 | Y | A | - | negative | 10 | 206.8 | 109.6 | 7.03 | -1.68 |
| ss_100C_1v60 | Y | A | - | negative | 40 | 661.4 | 323.1 | 7.38 | -1.22 |
| ss_100C_1v60 | Y | B_N | - | positive | 2 | 130.1 | 113.9 | 5.14 | 12.76 |
| ss_100C_1v60 | Y | B_N | - | positive | 10 | 252.2 | 172.9 | 5.05 | 12.93 |
| ss_100C_1v60 | Y | B_N | - | positive | 40 | 706.3 | 386.2 | 5.45 | 13.22 |
| ff_n40C_1v95 | Y | A | - | negative | 2 | 54.5 | 25.1 | 9.22 | -3.35 |
| ff_n40C_1v95 | Y | A | - | negative | 10 | 134.5 | 51.8 | 8.78 | -2.42 |
| ff_n40C_1v95 | Y | A | - | negative | 40 | 431.7 | 144.8 | 9.73 | -2.74 |
| ff_n40C_1v95 | Y | B_N | - | positive | 2 | 73.7 | 62.5 | 6.18 | 17.48 |
| ff_n40C_1v95 | Y | B_N | - | positive | 10 | 153.9 | 89.2 | 6.83 | 16.93 |
| ff_n40C_1v95 | Y | B_N | - | positive | 40 | 450.6 | 182.7 | 6.75 | 17.68 |
| tt_100C_1v80 | Y | A | - | negative | 2 | 58.8 | 37.3 | 8.61 | -2.38 |
| tt_100C_1v80 | Y | A | - | negative | 10 | 144.2 | 77.1 | 8.83 | -2.55 |
| tt_100C_1v80 | Y | A | - | negative | 40 | 460.5 | 223.1 | 8.99 | -1.90 |
| tt_100C_1v80 | Y | B_N | - | positive | 2 | 90.5 | 80.4 | 6.56 | 16.26 |
| tt_100C_1v80 | Y | B_N | - | positive | 10 | 175.7 | 121.1 | 5.61 | 16.36 |
| tt_100C_1v80 | Y | B_N | - | positive | 40 | 491.4 | 267.4 | 6.45 | 16.45 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.4968 |
| ss_100C_1v60 | 2.6673 |
| ff_n40C_1v95 | 0.1665 |
| tt_100C_1v80 | 18.8630 |

## Devices (schematic netlist)

```
.subckt urow272__nor2b_1 A B_N VGND VNB VPB VPWR Y
XMN0 bi B_N VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMP0 VPWR B_N bi VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMN1_0 Y bi VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMN1_1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XMP1_0 s1n1 A Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP1_1 VPWR bi s1n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
