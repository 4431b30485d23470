# urow333__nand4_1

![layout](img/nand4_1.svg) ![symbol](img/nand4_1.sym.svg)

Size 2.88 x 3.33 um (6 sites of urow333_site), area 9.5904 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 4.22 |
| B | input | signal | 4.17 |
| C | input | signal | 4.16 |
| D | input | signal | 4.13 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Y | output | signal |  |

## Function

- Y = (!A) | (!B) | (!C) | (!D)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | Y | A | - | negative | 2 | 47.3 | 45.6 | 11.39 | 0.46 |
| tt_025C_1v80 | Y | A | - | negative | 10 | 83.5 | 85.8 | 11.97 | 1.91 |
| tt_025C_1v80 | Y | A | - | negative | 40 | 215.6 | 234.3 | 12.37 | 2.95 |
| tt_025C_1v80 | Y | B | - | negative | 2 | 55.4 | 54.2 | 15.78 | 1.06 |
| tt_025C_1v80 | Y | B | - | negative | 10 | 91.3 | 94.4 | 16.15 | 2.27 |
| tt_025C_1v80 | Y | B | - | negative | 40 | 223.2 | 242.8 | 16.39 | 3.13 |
| tt_025C_1v80 | Y | C | - | negative | 2 | 62.1 | 59.7 | 19.95 | 1.07 |
| tt_025C_1v80 | Y | C | - | negative | 10 | 98.3 | 99.9 | 20.22 | 2.25 |
| tt_025C_1v80 | Y | C | - | negative | 40 | 230.6 | 248.3 | 20.34 | 3.06 |
| tt_025C_1v80 | Y | D | - | negative | 2 | 67.3 | 62.4 | 23.92 | 0.91 |
| tt_025C_1v80 | Y | D | - | negative | 10 | 104.3 | 102.5 | 24.11 | 2.14 |
| tt_025C_1v80 | Y | D | - | negative | 40 | 237.3 | 250.9 | 24.17 | 2.98 |
| ss_100C_1v60 | Y | A | - | negative | 2 | 59.2 | 74.0 | 9.86 | 1.23 |
| ss_100C_1v60 | Y | A | - | negative | 10 | 105.2 | 142.2 | 9.99 | 2.32 |
| ss_100C_1v60 | Y | A | - | negative | 40 | 273.6 | 393.6 | 9.57 | 2.30 |
| ss_100C_1v60 | Y | B | - | negative | 2 | 69.5 | 90.7 | 13.45 | 1.66 |
| ss_100C_1v60 | Y | B | - | negative | 10 | 115.2 | 158.6 | 13.39 | 2.90 |
| ss_100C_1v60 | Y | B | - | negative | 40 | 283.7 | 409.7 | 12.86 | 2.54 |
| ss_100C_1v60 | Y | C | - | negative | 2 | 77.6 | 101.4 | 16.75 | -0.50 |
| ss_100C_1v60 | Y | C | - | negative | 10 | 124.0 | 169.2 | 16.65 | 2.98 |
| ss_100C_1v60 | Y | C | - | negative | 40 | 293.2 | 420.3 | 16.07 | 2.54 |
| ss_100C_1v60 | Y | D | - | negative | 2 | 83.2 | 106.2 | 19.88 | 2.84 |
| ss_100C_1v60 | Y | D | - | negative | 10 | 130.9 | 174.1 | 19.73 | 3.36 |
| ss_100C_1v60 | Y | D | - | negative | 40 | 301.6 | 425.2 | 19.11 | 2.42 |
| ff_n40C_1v95 | Y | A | - | negative | 2 | 41.4 | 31.3 | 13.95 | -0.01 |
| ff_n40C_1v95 | Y | A | - | negative | 10 | 73.7 | 58.3 | 13.58 | 0.41 |
| ff_n40C_1v95 | Y | A | - | negative | 40 | 192.7 | 156.9 | 13.95 | 1.04 |
| ff_n40C_1v95 | Y | B | - | negative | 2 | 48.4 | 36.2 | 18.84 | 0.61 |
| ff_n40C_1v95 | Y | B | - | negative | 10 | 80.5 | 63.3 | 18.36 | 0.82 |
| ff_n40C_1v95 | Y | B | - | negative | 40 | 199.0 | 161.9 | 18.50 | 1.33 |
| ff_n40C_1v95 | Y | C | - | negative | 2 | 54.6 | 39.0 | 23.65 | 0.60 |
| ff_n40C_1v95 | Y | C | - | negative | 10 | 86.8 | 65.9 | 23.03 | 0.84 |
| ff_n40C_1v95 | Y | C | - | negative | 40 | 205.3 | 164.4 | 23.01 | 1.33 |
| ff_n40C_1v95 | Y | D | - | negative | 2 | 59.8 | 40.3 | 28.27 | 0.48 |
| ff_n40C_1v95 | Y | D | - | negative | 10 | 92.4 | 67.1 | 27.55 | 0.69 |
| ff_n40C_1v95 | Y | D | - | negative | 40 | 211.2 | 165.6 | 27.42 | 1.16 |
| tt_100C_1v80 | Y | A | - | negative | 2 | 44.2 | 51.6 | 11.98 | 1.19 |
| tt_100C_1v80 | Y | A | - | negative | 10 | 78.0 | 98.9 | 12.34 | 2.15 |
| tt_100C_1v80 | Y | A | - | negative | 40 | 201.6 | 273.2 | 12.44 | 3.36 |
| tt_100C_1v80 | Y | B | - | negative | 2 | 51.7 | 62.1 | 16.58 | 5.37 |
| tt_100C_1v80 | Y | B | - | negative | 10 | 85.2 | 109.3 | 16.76 | 3.88 |
| tt_100C_1v80 | Y | B | - | negative | 40 | 208.6 | 283.5 | 16.71 | 4.38 |
| tt_100C_1v80 | Y | C | - | negative | 2 | 57.6 | 69.0 | 20.92 | 2.52 |
| tt_100C_1v80 | Y | C | - | negative | 10 | 91.6 | 116.3 | 21.03 | 4.33 |
| tt_100C_1v80 | Y | C | - | negative | 40 | 215.5 | 290.4 | 20.88 | 2.98 |
| tt_100C_1v80 | Y | D | - | negative | 2 | 61.8 | 72.2 | 25.06 | 2.59 |
| tt_100C_1v80 | Y | D | - | negative | 10 | 96.7 | 119.6 | 25.10 | 2.85 |
| tt_100C_1v80 | Y | D | - | negative | 40 | 221.5 | 293.7 | 24.91 | 3.07 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.2239 |
| ss_100C_1v60 | 0.7985 |
| ff_n40C_1v95 | 0.1354 |
| tt_100C_1v80 | 6.0156 |

## Devices (schematic netlist)

```
.subckt urow333__nand4_1 A B C D VGND VNB VPB VPWR Y
XMN0_0 Y A m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_1 m1 B m2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_2 m2 C m3 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_3 m3 D VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMP0_0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_1 VPWR B Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_2 VPWR C Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_3 VPWR D Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
