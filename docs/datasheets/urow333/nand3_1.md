# urow333__nand3_1

![layout](img/nand3_1.svg) ![symbol](img/nand3_1.sym.svg)

Size 2.40 x 3.33 um (5 sites of urow333_site), area 7.9920 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 4.11 |
| B | input | signal | 4.04 |
| C | input | signal | 3.96 |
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
| tt_025C_1v80 | Y | A | - | negative | 2 | 43.0 | 35.7 | 10.63 | -1.53 |
| tt_025C_1v80 | Y | A | - | negative | 10 | 79.3 | 67.5 | 11.19 | -1.46 |
| tt_025C_1v80 | Y | A | - | negative | 40 | 211.7 | 183.4 | 11.27 | 0.43 |
| tt_025C_1v80 | Y | B | - | negative | 2 | 51.0 | 41.2 | 14.98 | -0.99 |
| tt_025C_1v80 | Y | B | - | negative | 10 | 86.9 | 72.8 | 15.30 | -1.13 |
| tt_025C_1v80 | Y | B | - | negative | 40 | 218.9 | 188.7 | 15.17 | 0.71 |
| tt_025C_1v80 | Y | C | - | negative | 2 | 57.2 | 43.5 | 19.06 | -1.04 |
| tt_025C_1v80 | Y | C | - | negative | 10 | 93.5 | 75.0 | 19.24 | -0.74 |
| tt_025C_1v80 | Y | C | - | negative | 40 | 225.8 | 190.8 | 18.98 | 0.65 |
| ss_100C_1v60 | Y | A | - | negative | 2 | 53.5 | 55.4 | 7.92 | -0.46 |
| ss_100C_1v60 | Y | A | - | negative | 10 | 99.7 | 107.4 | 8.82 | 0.25 |
| ss_100C_1v60 | Y | A | - | negative | 40 | 268.3 | 298.7 | 9.44 | -0.12 |
| ss_100C_1v60 | Y | B | - | negative | 2 | 63.6 | 66.1 | 11.46 | 0.05 |
| ss_100C_1v60 | Y | B | - | negative | 10 | 109.5 | 117.9 | 12.15 | 0.55 |
| ss_100C_1v60 | Y | B | - | negative | 40 | 278.0 | 309.0 | 12.65 | 0.26 |
| ss_100C_1v60 | Y | C | - | negative | 2 | 70.9 | 71.0 | 14.64 | -0.02 |
| ss_100C_1v60 | Y | C | - | negative | 10 | 117.6 | 122.7 | 15.23 | 0.57 |
| ss_100C_1v60 | Y | C | - | negative | 40 | 286.8 | 313.8 | 15.72 | 0.34 |
| ff_n40C_1v95 | Y | A | - | negative | 2 | 37.6 | 24.7 | 12.15 | -2.47 |
| ff_n40C_1v95 | Y | A | - | negative | 10 | 70.1 | 47.4 | 12.65 | -0.52 |
| ff_n40C_1v95 | Y | A | - | negative | 40 | 189.1 | 126.1 | 13.26 | -0.46 |
| ff_n40C_1v95 | Y | B | - | negative | 2 | 44.6 | 27.9 | 17.08 | -1.91 |
| ff_n40C_1v95 | Y | B | - | negative | 10 | 76.7 | 50.3 | 17.35 | -0.12 |
| ff_n40C_1v95 | Y | B | - | negative | 40 | 195.1 | 129.1 | 17.68 | -0.17 |
| ff_n40C_1v95 | Y | C | - | negative | 2 | 50.5 | 28.9 | 21.81 | -1.98 |
| ff_n40C_1v95 | Y | C | - | negative | 10 | 82.7 | 50.7 | 21.90 | -0.19 |
| ff_n40C_1v95 | Y | C | - | negative | 40 | 201.0 | 129.5 | 22.04 | -0.26 |
| tt_100C_1v80 | Y | A | - | negative | 2 | 40.2 | 39.8 | 11.25 | -1.34 |
| tt_100C_1v80 | Y | A | - | negative | 10 | 74.2 | 76.5 | 11.14 | -0.44 |
| tt_100C_1v80 | Y | A | - | negative | 40 | 197.8 | 211.5 | 12.52 | 0.68 |
| tt_100C_1v80 | Y | B | - | negative | 2 | 47.5 | 46.2 | 15.77 | -0.82 |
| tt_100C_1v80 | Y | B | - | negative | 10 | 81.1 | 83.0 | 15.47 | -0.56 |
| tt_100C_1v80 | Y | B | - | negative | 40 | 204.5 | 217.9 | 16.68 | 1.55 |
| tt_100C_1v80 | Y | C | - | negative | 2 | 52.9 | 49.0 | 19.99 | -0.90 |
| tt_100C_1v80 | Y | C | - | negative | 10 | 87.0 | 85.7 | 19.54 | 0.00 |
| tt_100C_1v80 | Y | C | - | negative | 40 | 210.9 | 220.6 | 20.66 | 0.38 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.2729 |
| ss_100C_1v60 | 1.1409 |
| ff_n40C_1v95 | 0.1296 |
| tt_100C_1v80 | 8.9472 |

## Devices (schematic netlist)

```
.subckt urow333__nand3_1 A B C VGND VNB VPB VPWR Y
XMN0_0 Y A m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_1 m1 B m2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_2 m2 C VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMP0_0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_1 VPWR B Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_2 VPWR C Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
