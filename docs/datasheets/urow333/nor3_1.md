# urow333__nor3_1

![layout](img/nor3_1.svg) ![symbol](img/nor3_1.sym.svg)

Size 2.40 x 3.33 um (5 sites of urow333_site), area 7.9920 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 4.08 |
| B | input | signal | 4.09 |
| C | input | signal | 4.12 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Y | output | signal |  |

## Function

- Y = (!A&!B&!C)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | Y | A | - | negative | 2 | 129.7 | 26.9 | 18.32 | 1.22 |
| tt_025C_1v80 | Y | A | - | negative | 10 | 244.0 | 43.4 | 18.71 | 0.97 |
| tt_025C_1v80 | Y | A | - | negative | 40 | 666.2 | 98.8 | 19.16 | 1.13 |
| tt_025C_1v80 | Y | B | - | negative | 2 | 119.6 | 26.8 | 15.96 | -0.13 |
| tt_025C_1v80 | Y | B | - | negative | 10 | 234.0 | 42.7 | 16.36 | -0.28 |
| tt_025C_1v80 | Y | B | - | negative | 40 | 656.1 | 96.8 | 16.81 | -0.16 |
| tt_025C_1v80 | Y | C | - | negative | 2 | 92.5 | 23.4 | 13.42 | -2.31 |
| tt_025C_1v80 | Y | C | - | negative | 10 | 207.5 | 39.6 | 13.88 | -2.05 |
| tt_025C_1v80 | Y | C | - | negative | 40 | 630.2 | 93.3 | 14.44 | -1.87 |
| ss_100C_1v60 | Y | A | - | negative | 2 | 177.8 | 37.6 | 15.37 | 1.40 |
| ss_100C_1v60 | Y | A | - | negative | 10 | 329.0 | 60.7 | 15.45 | 1.54 |
| ss_100C_1v60 | Y | A | - | negative | 40 | 886.7 | 141.6 | 15.00 | 1.84 |
| ss_100C_1v60 | Y | B | - | negative | 2 | 163.9 | 37.7 | 13.43 | 0.14 |
| ss_100C_1v60 | Y | B | - | negative | 10 | 314.9 | 59.5 | 13.53 | 0.31 |
| ss_100C_1v60 | Y | B | - | negative | 40 | 872.8 | 138.4 | 13.11 | 0.58 |
| ss_100C_1v60 | Y | C | - | negative | 2 | 126.6 | 33.3 | 11.34 | -1.79 |
| ss_100C_1v60 | Y | C | - | negative | 10 | 278.7 | 54.8 | 11.50 | -1.32 |
| ss_100C_1v60 | Y | C | - | negative | 40 | 837.7 | 133.0 | 11.15 | -1.00 |
| ff_n40C_1v95 | Y | A | - | negative | 2 | 103.8 | 19.5 | 20.73 | 0.26 |
| ff_n40C_1v95 | Y | A | - | negative | 10 | 198.2 | 33.0 | 20.77 | 0.53 |
| ff_n40C_1v95 | Y | A | - | negative | 40 | 547.9 | 74.6 | 21.30 | 0.36 |
| ff_n40C_1v95 | Y | B | - | negative | 2 | 95.5 | 19.4 | 18.05 | -0.95 |
| ff_n40C_1v95 | Y | B | - | negative | 10 | 190.1 | 32.5 | 18.14 | -0.59 |
| ff_n40C_1v95 | Y | B | - | negative | 40 | 539.7 | 73.3 | 18.67 | -0.81 |
| ff_n40C_1v95 | Y | C | - | negative | 2 | 74.3 | 16.4 | 15.33 | -3.07 |
| ff_n40C_1v95 | Y | C | - | negative | 10 | 168.9 | 30.1 | 15.36 | -2.28 |
| ff_n40C_1v95 | Y | C | - | negative | 40 | 518.8 | 70.8 | 15.96 | -2.41 |
| tt_100C_1v80 | Y | A | - | negative | 2 | 122.1 | 29.1 | 19.96 | 0.97 |
| tt_100C_1v80 | Y | A | - | negative | 10 | 226.6 | 47.2 | 19.88 | 1.69 |
| tt_100C_1v80 | Y | A | - | negative | 40 | 611.3 | 109.1 | 20.14 | 1.84 |
| tt_100C_1v80 | Y | B | - | negative | 2 | 111.3 | 29.0 | 17.16 | -0.53 |
| tt_100C_1v80 | Y | B | - | negative | 10 | 215.8 | 46.3 | 17.16 | 0.16 |
| tt_100C_1v80 | Y | B | - | negative | 40 | 600.5 | 106.5 | 17.42 | 0.28 |
| tt_100C_1v80 | Y | C | - | negative | 2 | 84.9 | 25.0 | 14.32 | -2.83 |
| tt_100C_1v80 | Y | C | - | negative | 10 | 189.6 | 42.6 | 14.35 | -1.79 |
| tt_100C_1v80 | Y | C | - | negative | 40 | 574.7 | 102.4 | 14.67 | -1.61 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.1811 |
| ss_100C_1v60 | 0.9215 |
| ff_n40C_1v95 | 0.0921 |
| tt_100C_1v80 | 6.6378 |

## Devices (schematic netlist)

```
.subckt urow333__nor3_1 A B C VGND VNB VPB VPWR Y
XMN0_0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_1 Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_2 Y C VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMP0_0 n1 C Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_1 n2 B n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_2 VPWR A n2 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
