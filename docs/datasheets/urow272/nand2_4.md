# urow272__nand2_4

![layout](img/nand2_4.svg) ![symbol](img/nand2_4.sym.svg)

Size 4.60 x 2.72 um (10 sites of urow272_site), area 12.5120 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 12.11 |
| B | input | signal | 11.97 |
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
| tt_025C_1v80 | Y | A | - | negative | 2 | 28.8 | 22.3 | 26.33 | -14.39 |
| tt_025C_1v80 | Y | A | - | negative | 10 | 41.3 | 32.9 | 27.09 | -12.22 |
| tt_025C_1v80 | Y | A | - | negative | 40 | 83.8 | 66.4 | 28.57 | -10.80 |
| tt_025C_1v80 | Y | B | - | negative | 2 | 37.1 | 26.5 | 39.61 | -13.10 |
| tt_025C_1v80 | Y | B | - | negative | 10 | 48.7 | 36.4 | 39.98 | -11.29 |
| tt_025C_1v80 | Y | B | - | negative | 40 | 90.8 | 69.7 | 40.61 | -10.02 |
| ss_100C_1v60 | Y | A | - | negative | 2 | 35.4 | 34.6 | 21.15 | -10.30 |
| ss_100C_1v60 | Y | A | - | negative | 10 | 50.6 | 50.0 | 22.08 | -9.11 |
| ss_100C_1v60 | Y | A | - | negative | 40 | 104.6 | 104.4 | 22.90 | -4.47 |
| ss_100C_1v60 | Y | B | - | negative | 2 | 44.6 | 42.1 | 31.86 | -9.11 |
| ss_100C_1v60 | Y | B | - | negative | 10 | 59.6 | 57.2 | 32.39 | -8.33 |
| ss_100C_1v60 | Y | B | - | negative | 40 | 113.7 | 111.5 | 32.55 | -5.98 |
| ff_n40C_1v95 | Y | A | - | negative | 2 | 25.5 | 14.5 | 30.85 | -17.80 |
| ff_n40C_1v95 | Y | A | - | negative | 10 | 37.0 | 23.1 | 31.34 | -15.55 |
| ff_n40C_1v95 | Y | A | - | negative | 40 | 75.7 | 47.5 | 32.93 | -12.97 |
| ff_n40C_1v95 | Y | B | - | negative | 2 | 33.2 | 17.3 | 45.82 | -16.60 |
| ff_n40C_1v95 | Y | B | - | negative | 10 | 43.8 | 25.0 | 46.05 | -14.66 |
| ff_n40C_1v95 | Y | B | - | negative | 40 | 82.0 | 48.9 | 46.78 | -12.41 |
| tt_100C_1v80 | Y | A | - | negative | 2 | 26.2 | 24.3 | 27.65 | -14.19 |
| tt_100C_1v80 | Y | A | - | negative | 10 | 38.1 | 35.9 | 28.37 | -11.06 |
| tt_100C_1v80 | Y | A | - | negative | 40 | 77.6 | 74.0 | 29.73 | -8.40 |
| tt_100C_1v80 | Y | B | - | negative | 2 | 33.9 | 28.8 | 41.51 | -12.93 |
| tt_100C_1v80 | Y | B | - | negative | 10 | 44.9 | 39.9 | 41.89 | -10.26 |
| tt_100C_1v80 | Y | B | - | negative | 40 | 83.9 | 77.8 | 42.49 | -7.91 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.1118 |
| ss_100C_1v60 | 5.7651 |
| ff_n40C_1v95 | 0.3416 |
| tt_100C_1v80 | 41.8442 |

## Devices (schematic netlist)

```
.subckt urow272__nand2_4 A B VGND VNB VPB VPWR Y
XMN0_0 Y A m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.6 nf=1 m=1
XMN0_1 m1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.6 nf=1 m=1
XMP0_0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 m=1
XMP0_1 VPWR B Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
