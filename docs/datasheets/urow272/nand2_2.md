# urow272__nand2_2

![layout](img/nand2_2.svg) ![symbol](img/nand2_2.sym.svg)

Size 2.76 x 2.72 um (6 sites of urow272_site), area 7.5072 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 6.15 |
| B | input | signal | 6.08 |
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
| tt_025C_1v80 | Y | A | - | negative | 2 | 32.2 | 25.1 | 13.19 | -6.88 |
| tt_025C_1v80 | Y | A | - | negative | 10 | 55.6 | 44.3 | 13.94 | -5.16 |
| tt_025C_1v80 | Y | A | - | negative | 40 | 139.4 | 109.7 | 14.52 | -6.67 |
| tt_025C_1v80 | Y | B | - | negative | 2 | 40.5 | 29.6 | 20.23 | -6.22 |
| tt_025C_1v80 | Y | B | - | negative | 10 | 63.3 | 48.2 | 20.64 | -4.70 |
| tt_025C_1v80 | Y | B | - | negative | 40 | 146.8 | 113.5 | 20.78 | -6.36 |
| ss_100C_1v60 | Y | A | - | negative | 2 | 39.2 | 38.5 | 10.75 | -4.23 |
| ss_100C_1v60 | Y | A | - | negative | 10 | 68.8 | 68.1 | 10.98 | -4.26 |
| ss_100C_1v60 | Y | A | - | negative | 40 | 175.4 | 175.9 | 11.51 | -2.89 |
| ss_100C_1v60 | Y | B | - | negative | 2 | 49.0 | 46.6 | 16.43 | -3.67 |
| ss_100C_1v60 | Y | B | - | negative | 10 | 78.4 | 76.1 | 16.35 | -3.74 |
| ss_100C_1v60 | Y | B | - | negative | 40 | 185.3 | 183.6 | 16.61 | -2.58 |
| ff_n40C_1v95 | Y | A | - | negative | 2 | 28.6 | 16.9 | 15.48 | -8.62 |
| ff_n40C_1v95 | Y | A | - | negative | 10 | 50.1 | 31.7 | 16.04 | -7.26 |
| ff_n40C_1v95 | Y | A | - | negative | 40 | 126.8 | 77.3 | 19.16 | -8.04 |
| ff_n40C_1v95 | Y | B | - | negative | 2 | 36.4 | 19.7 | 23.39 | -7.99 |
| ff_n40C_1v95 | Y | B | - | negative | 10 | 57.0 | 33.6 | 23.68 | -6.81 |
| ff_n40C_1v95 | Y | B | - | negative | 40 | 133.3 | 79.0 | 26.26 | -7.72 |
| tt_100C_1v80 | Y | A | - | negative | 2 | 29.4 | 27.4 | 14.07 | -6.29 |
| tt_100C_1v80 | Y | A | - | negative | 10 | 51.5 | 48.9 | 14.53 | -4.89 |
| tt_100C_1v80 | Y | A | - | negative | 40 | 129.2 | 123.4 | 15.10 | -5.46 |
| tt_100C_1v80 | Y | B | - | negative | 2 | 37.2 | 32.2 | 21.43 | -5.73 |
| tt_100C_1v80 | Y | B | - | negative | 10 | 58.4 | 53.2 | 21.59 | -4.49 |
| tt_100C_1v80 | Y | B | - | negative | 40 | 135.9 | 127.8 | 21.77 | -5.21 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.5937 |
| ss_100C_1v60 | 2.9129 |
| ff_n40C_1v95 | 0.2150 |
| tt_100C_1v80 | 20.9606 |

## Devices (schematic netlist)

```
.subckt urow272__nand2_2 A B VGND VNB VPB VPWR Y
XMN0_0 Y A m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.3 nf=1 m=1
XMN0_1 m1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.3 nf=1 m=1
XMP0_0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
XMP0_1 VPWR B Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
