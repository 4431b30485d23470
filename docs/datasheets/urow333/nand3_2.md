# urow333__nand3_2

![layout](img/nand3_2.svg) ![symbol](img/nand3_2.sym.svg)

Size 3.84 x 3.33 um (8 sites of urow333_site), area 12.7872 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 8.66 |
| B | input | signal | 8.13 |
| C | input | signal | 7.28 |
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
| tt_025C_1v80 | Y | A | - | negative | 2 | 38.0 | 38.6 | 20.17 | -3.05 |
| tt_025C_1v80 | Y | A | - | negative | 10 | 56.2 | 59.7 | 20.73 | -1.64 |
| tt_025C_1v80 | Y | A | - | negative | 40 | 122.9 | 137.1 | 21.42 | 1.38 |
| tt_025C_1v80 | Y | B | - | negative | 2 | 44.0 | 44.0 | 27.00 | -2.36 |
| tt_025C_1v80 | Y | B | - | negative | 10 | 62.1 | 65.2 | 27.32 | -1.04 |
| tt_025C_1v80 | Y | B | - | negative | 40 | 128.5 | 142.5 | 27.66 | 2.14 |
| tt_025C_1v80 | Y | C | - | negative | 2 | 48.1 | 45.7 | 32.65 | -1.74 |
| tt_025C_1v80 | Y | C | - | negative | 10 | 66.4 | 66.8 | 32.76 | -0.54 |
| tt_025C_1v80 | Y | C | - | negative | 40 | 133.1 | 143.9 | 32.83 | 1.89 |
| ss_100C_1v60 | Y | A | - | negative | 2 | 46.8 | 61.5 | 16.54 | -0.70 |
| ss_100C_1v60 | Y | A | - | negative | 10 | 70.0 | 97.3 | 16.96 | -1.95 |
| ss_100C_1v60 | Y | A | - | negative | 40 | 154.8 | 228.1 | 18.17 | 0.86 |
| ss_100C_1v60 | Y | B | - | negative | 2 | 54.4 | 72.8 | 22.06 | -0.59 |
| ss_100C_1v60 | Y | B | - | negative | 10 | 77.5 | 108.4 | 22.29 | 2.40 |
| ss_100C_1v60 | Y | B | - | negative | 40 | 162.2 | 239.1 | 23.27 | 1.12 |
| ss_100C_1v60 | Y | C | - | negative | 2 | 58.9 | 76.8 | 26.44 | 0.28 |
| ss_100C_1v60 | Y | C | - | negative | 10 | 82.5 | 112.3 | 26.56 | 2.34 |
| ss_100C_1v60 | Y | C | - | negative | 40 | 167.9 | 242.9 | 27.41 | 1.43 |
| ff_n40C_1v95 | Y | A | - | negative | 2 | 33.0 | 26.4 | 23.07 | -4.89 |
| ff_n40C_1v95 | Y | A | - | negative | 10 | 49.6 | 41.4 | 23.75 | -3.78 |
| ff_n40C_1v95 | Y | A | - | negative | 40 | 109.7 | 93.2 | 24.79 | 1.25 |
| ff_n40C_1v95 | Y | B | - | negative | 2 | 38.7 | 29.4 | 30.80 | -4.23 |
| ff_n40C_1v95 | Y | B | - | negative | 10 | 54.7 | 44.2 | 31.25 | -3.28 |
| ff_n40C_1v95 | Y | B | - | negative | 40 | 114.5 | 96.1 | 31.89 | 1.55 |
| ff_n40C_1v95 | Y | C | - | negative | 2 | 42.7 | 29.8 | 37.38 | -3.50 |
| ff_n40C_1v95 | Y | C | - | negative | 10 | 58.8 | 44.2 | 37.61 | -2.72 |
| ff_n40C_1v95 | Y | C | - | negative | 40 | 118.5 | 96.0 | 37.86 | 2.02 |
| tt_100C_1v80 | Y | A | - | negative | 2 | 35.2 | 43.0 | 20.68 | -2.04 |
| tt_100C_1v80 | Y | A | - | negative | 10 | 52.4 | 67.5 | 21.51 | -0.64 |
| tt_100C_1v80 | Y | A | - | negative | 40 | 114.7 | 157.3 | 22.16 | 0.72 |
| tt_100C_1v80 | Y | B | - | negative | 2 | 40.9 | 49.5 | 27.61 | -1.32 |
| tt_100C_1v80 | Y | B | - | negative | 10 | 57.8 | 74.1 | 28.42 | -0.22 |
| tt_100C_1v80 | Y | B | - | negative | 40 | 119.9 | 163.9 | 28.79 | 0.99 |
| tt_100C_1v80 | Y | C | - | negative | 2 | 44.3 | 51.7 | 33.48 | -0.71 |
| tt_100C_1v80 | Y | C | - | negative | 10 | 61.5 | 76.2 | 34.15 | 0.25 |
| tt_100C_1v80 | Y | C | - | negative | 40 | 124.1 | 166.0 | 34.26 | 1.41 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.5385 |
| ss_100C_1v60 | 2.2647 |
| ff_n40C_1v95 | 0.2519 |
| tt_100C_1v80 | 17.8424 |

## Devices (schematic netlist)

```
.subckt urow333__nand3_2 A B C VGND VNB VPB VPWR Y
XMN0_0 Y A m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.75 nf=1 m=1
XMN0_1 m1 B m2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.75 nf=1 m=1
XMN0_2 m2 C VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.75 nf=1 m=1
XMN0_3 Y A m3 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.75 nf=1 m=1
XMN0_4 m3 B m4 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.75 nf=1 m=1
XMN0_5 m4 C VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.75 nf=1 m=1
XMP0_0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_1 VPWR B Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_2 VPWR C Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_3 VPWR A Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_4 VPWR B Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_5 VPWR C Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
