# urow333__nand2_2

![layout](img/nand2_2.svg) ![symbol](img/nand2_2.sym.svg)

Size 3.36 x 3.33 um (7 sites of urow333_site), area 11.1888 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 8.24 |
| B | input | signal | 8.06 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Y | output | signal |  |

## Function

- Y = (!A) | (!B)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | Y | A | - | negative | 2 | 33.0 | 22.3 | 18.03 | -7.45 |
| tt_025C_1v80 | Y | A | - | negative | 10 | 51.8 | 35.5 | 18.79 | -6.37 |
| tt_025C_1v80 | Y | A | - | negative | 40 | 119.0 | 78.3 | 21.01 | -4.58 |
| tt_025C_1v80 | Y | B | - | negative | 2 | 43.0 | 27.1 | 28.81 | -6.35 |
| tt_025C_1v80 | Y | B | - | negative | 10 | 61.3 | 39.6 | 29.18 | -5.59 |
| tt_025C_1v80 | Y | B | - | negative | 40 | 128.0 | 82.2 | 30.70 | -4.04 |
| ss_100C_1v60 | Y | A | - | negative | 2 | 40.6 | 33.8 | 13.79 | -5.57 |
| ss_100C_1v60 | Y | A | - | negative | 10 | 64.2 | 52.5 | 15.50 | -4.26 |
| ss_100C_1v60 | Y | A | - | negative | 40 | 149.6 | 119.7 | 16.94 | -1.82 |
| ss_100C_1v60 | Y | B | - | negative | 2 | 52.8 | 41.7 | 22.64 | -4.60 |
| ss_100C_1v60 | Y | B | - | negative | 10 | 76.4 | 60.1 | 23.95 | -3.61 |
| ss_100C_1v60 | Y | B | - | negative | 40 | 161.6 | 127.0 | 24.89 | -0.11 |
| ff_n40C_1v95 | Y | A | - | negative | 2 | 28.8 | 14.6 | 20.99 | -10.41 |
| ff_n40C_1v95 | Y | A | - | negative | 10 | 45.8 | 25.5 | 21.46 | -8.41 |
| ff_n40C_1v95 | Y | A | - | negative | 40 | 106.0 | 56.7 | 22.73 | -4.70 |
| ff_n40C_1v95 | Y | B | - | negative | 2 | 38.1 | 18.1 | 33.02 | -9.36 |
| ff_n40C_1v95 | Y | B | - | negative | 10 | 54.2 | 27.9 | 33.23 | -7.61 |
| ff_n40C_1v95 | Y | B | - | negative | 40 | 113.7 | 58.8 | 33.72 | -4.16 |
| tt_100C_1v80 | Y | A | - | negative | 2 | 30.5 | 24.3 | 19.25 | -7.10 |
| tt_100C_1v80 | Y | A | - | negative | 10 | 48.3 | 39.0 | 19.76 | -5.69 |
| tt_100C_1v80 | Y | A | - | negative | 40 | 111.0 | 87.8 | 19.89 | -5.27 |
| tt_100C_1v80 | Y | B | - | negative | 2 | 39.9 | 29.4 | 30.53 | -6.15 |
| tt_100C_1v80 | Y | B | - | negative | 10 | 57.0 | 43.4 | 30.70 | -4.98 |
| tt_100C_1v80 | Y | B | - | negative | 40 | 119.4 | 92.2 | 30.25 | -4.75 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.6344 |
| ss_100C_1v60 | 2.9565 |
| ff_n40C_1v95 | 0.2369 |
| tt_100C_1v80 | 23.7470 |

## Devices (schematic netlist)

```
.subckt urow333__nand2_2 A B VGND VNB VPB VPWR Y
XMN0_0 Y A m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.95 nf=1 m=1
XMN0_1 m1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.95 nf=1 m=1
XMP0_0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 m=1
XMP0_1 VPWR B Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
