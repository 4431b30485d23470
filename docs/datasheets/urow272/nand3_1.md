# urow272__nand3_1

![layout](img/nand3_1.svg) ![symbol](img/nand3_1.sym.svg)

Size 2.30 x 2.72 um (5 sites of urow272_site), area 6.2560 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 3.16 |
| B | input | signal | 3.13 |
| C | input | signal | 3.06 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Y | output | signal |  |

## Function

- Y = (!A) | (!B) | (!C)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | Y | A | - | negative | 2 | 45.1 | 44.3 | 8.33 | -0.88 |
| tt_025C_1v80 | Y | A | - | negative | 10 | 90.4 | 92.9 | 8.73 | -0.97 |
| tt_025C_1v80 | Y | A | - | negative | 40 | 256.3 | 272.3 | 9.15 | -0.15 |
| tt_025C_1v80 | Y | B | - | negative | 2 | 51.5 | 49.6 | 11.11 | -0.50 |
| tt_025C_1v80 | Y | B | - | negative | 10 | 96.3 | 98.2 | 11.34 | -0.74 |
| tt_025C_1v80 | Y | B | - | negative | 40 | 262.1 | 277.5 | 11.65 | 0.06 |
| tt_025C_1v80 | Y | C | - | negative | 2 | 56.5 | 51.7 | 13.77 | -0.53 |
| tt_025C_1v80 | Y | C | - | negative | 10 | 101.7 | 100.3 | 13.89 | -0.73 |
| tt_025C_1v80 | Y | C | - | negative | 40 | 267.7 | 279.6 | 14.13 | -0.01 |
| ss_100C_1v60 | Y | A | - | negative | 2 | 56.0 | 72.2 | 6.74 | -0.26 |
| ss_100C_1v60 | Y | A | - | negative | 10 | 113.5 | 155.8 | 7.04 | 0.05 |
| ss_100C_1v60 | Y | A | - | negative | 40 | 325.3 | 464.5 | 7.28 | 0.31 |
| ss_100C_1v60 | Y | B | - | negative | 2 | 64.0 | 83.4 | 8.97 | -0.10 |
| ss_100C_1v60 | Y | B | - | negative | 10 | 121.4 | 166.7 | 9.15 | -0.85 |
| ss_100C_1v60 | Y | B | - | negative | 40 | 333.2 | 475.3 | 9.34 | 0.49 |
| ss_100C_1v60 | Y | C | - | negative | 2 | 69.8 | 88.3 | 11.05 | -0.07 |
| ss_100C_1v60 | Y | C | - | negative | 10 | 128.0 | 171.7 | 11.18 | -0.69 |
| ss_100C_1v60 | Y | C | - | negative | 40 | 340.4 | 480.2 | 11.35 | 0.45 |
| ff_n40C_1v95 | Y | A | - | negative | 2 | 40.0 | 30.5 | 9.44 | -2.00 |
| ff_n40C_1v95 | Y | A | - | negative | 10 | 81.4 | 63.3 | 9.96 | -2.47 |
| ff_n40C_1v95 | Y | A | - | negative | 40 | 233.1 | 182.1 | 10.37 | -1.36 |
| ff_n40C_1v95 | Y | B | - | negative | 2 | 45.7 | 33.1 | 12.62 | -1.58 |
| ff_n40C_1v95 | Y | B | - | negative | 10 | 86.7 | 65.9 | 12.96 | -2.22 |
| ff_n40C_1v95 | Y | B | - | negative | 40 | 238.0 | 184.7 | 13.20 | -1.12 |
| ff_n40C_1v95 | Y | C | - | negative | 2 | 50.6 | 33.7 | 15.69 | -1.64 |
| ff_n40C_1v95 | Y | C | - | negative | 10 | 91.5 | 66.1 | 15.89 | -2.28 |
| ff_n40C_1v95 | Y | C | - | negative | 40 | 242.9 | 184.9 | 16.00 | -1.19 |
| tt_100C_1v80 | Y | A | - | negative | 2 | 41.9 | 49.5 | 9.00 | -0.59 |
| tt_100C_1v80 | Y | A | - | negative | 10 | 83.7 | 105.9 | 8.97 | 0.60 |
| tt_100C_1v80 | Y | A | - | negative | 40 | 237.3 | 313.6 | 9.12 | 0.61 |
| tt_100C_1v80 | Y | B | - | negative | 2 | 47.6 | 56.0 | 11.92 | -0.23 |
| tt_100C_1v80 | Y | B | - | negative | 10 | 89.1 | 112.3 | 11.76 | 3.00 |
| tt_100C_1v80 | Y | B | - | negative | 40 | 242.8 | 320.0 | 11.80 | 0.98 |
| tt_100C_1v80 | Y | C | - | negative | 2 | 51.9 | 58.8 | 14.70 | -0.26 |
| tt_100C_1v80 | Y | C | - | negative | 10 | 94.0 | 115.1 | 14.41 | -0.96 |
| tt_100C_1v80 | Y | C | - | negative | 40 | 248.0 | 322.8 | 14.45 | 0.92 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.2575 |
| ss_100C_1v60 | 1.1237 |
| ff_n40C_1v95 | 0.1214 |
| tt_100C_1v80 | 7.9011 |

## Devices (schematic netlist)

```
.subckt urow272__nand3_1 A B C VGND VNB VPB VPWR Y
XMN0_0 Y A m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_1 m1 B m2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_2 m2 C VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMP0_0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_1 VPWR B Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_2 VPWR C Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
