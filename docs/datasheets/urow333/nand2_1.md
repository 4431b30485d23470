# urow333__nand2_1

![layout](img/nand2_1.svg) ![symbol](img/nand2_1.sym.svg)

Size 1.92 x 3.33 um (4 sites of urow333_site), area 6.3936 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 4.02 |
| B | input | signal | 4.00 |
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
| tt_025C_1v80 | Y | A | - | negative | 2 | 40.7 | 32.1 | 9.71 | -2.16 |
| tt_025C_1v80 | Y | A | - | negative | 10 | 76.8 | 59.9 | 10.19 | -1.35 |
| tt_025C_1v80 | Y | A | - | negative | 40 | 208.9 | 160.6 | 10.57 | -0.71 |
| tt_025C_1v80 | Y | B | - | negative | 2 | 47.1 | 34.3 | 13.27 | -1.82 |
| tt_025C_1v80 | Y | B | - | negative | 10 | 82.8 | 62.0 | 13.50 | -1.16 |
| tt_025C_1v80 | Y | B | - | negative | 40 | 214.6 | 162.6 | 13.66 | -0.61 |
| ss_100C_1v60 | Y | A | - | negative | 2 | 50.4 | 48.5 | 8.08 | -1.17 |
| ss_100C_1v60 | Y | A | - | negative | 10 | 96.4 | 92.5 | 8.36 | -0.16 |
| ss_100C_1v60 | Y | A | - | negative | 40 | 264.9 | 253.8 | 8.56 | 0.10 |
| ss_100C_1v60 | Y | B | - | negative | 2 | 58.3 | 53.4 | 10.92 | -0.86 |
| ss_100C_1v60 | Y | B | - | negative | 10 | 104.0 | 97.1 | 11.02 | 0.17 |
| ss_100C_1v60 | Y | B | - | negative | 40 | 272.3 | 258.3 | 11.10 | 0.19 |
| ff_n40C_1v95 | Y | A | - | negative | 2 | 35.6 | 22.4 | 11.12 | -3.15 |
| ff_n40C_1v95 | Y | A | - | negative | 10 | 68.0 | 43.3 | 11.55 | -3.15 |
| ff_n40C_1v95 | Y | A | - | negative | 40 | 186.6 | 113.5 | 12.41 | -1.36 |
| ff_n40C_1v95 | Y | B | - | negative | 2 | 41.5 | 23.6 | 15.19 | -2.82 |
| ff_n40C_1v95 | Y | B | - | negative | 10 | 73.2 | 43.9 | 15.37 | -2.94 |
| ff_n40C_1v95 | Y | B | - | negative | 40 | 191.3 | 114.3 | 15.91 | -1.25 |
| tt_100C_1v80 | Y | A | - | negative | 2 | 37.9 | 35.2 | 10.20 | -1.40 |
| tt_100C_1v80 | Y | A | - | negative | 10 | 71.7 | 66.8 | 10.57 | -0.85 |
| tt_100C_1v80 | Y | A | - | negative | 40 | 195.3 | 182.0 | 10.59 | 0.23 |
| tt_100C_1v80 | Y | B | - | negative | 2 | 43.8 | 37.6 | 13.89 | -1.10 |
| tt_100C_1v80 | Y | B | - | negative | 10 | 77.1 | 69.2 | 14.05 | -0.67 |
| tt_100C_1v80 | Y | B | - | negative | 40 | 200.5 | 184.3 | 13.88 | 0.33 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.3199 |
| ss_100C_1v60 | 1.4780 |
| ff_n40C_1v95 | 0.1221 |
| tt_100C_1v80 | 11.8596 |

## Devices (schematic netlist)

```
.subckt urow333__nand2_1 A B VGND VNB VPB VPWR Y
XMN0_0 Y A m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.825 nf=1 m=1
XMN0_1 m1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.825 nf=1 m=1
XMP0_0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_1 VPWR B Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
