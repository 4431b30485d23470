# urow333__o21ai_1

![layout](img/o21ai_1.svg) ![symbol](img/o21ai_1.sym.svg)

Size 2.40 x 3.33 um (5 sites of urow333_site), area 7.9920 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A1 | input | signal | 4.19 |
| A2 | input | signal | 4.12 |
| B1 | input | signal | 4.25 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| Y | output | signal |  |

## Function

- Y = (!A1&!A2) | (!B1)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | Y | A1 | - | negative | 2 | 104.8 | 39.7 | 19.48 | 0.13 |
| tt_025C_1v80 | Y | A1 | - | negative | 10 | 179.3 | 63.2 | 19.81 | 2.10 |
| tt_025C_1v80 | Y | A1 | - | negative | 40 | 454.1 | 147.9 | 19.81 | 1.18 |
| tt_025C_1v80 | Y | A2 | - | negative | 2 | 92.3 | 35.1 | 16.90 | -1.32 |
| tt_025C_1v80 | Y | A2 | - | negative | 10 | 167.1 | 58.4 | 17.28 | 1.23 |
| tt_025C_1v80 | Y | A2 | - | negative | 40 | 442.2 | 142.6 | 17.34 | 0.50 |
| tt_025C_1v80 | Y | B1 | (!A1&A2) | negative | 2 | 41.8 | 28.8 | 11.17 | -2.02 |
| tt_025C_1v80 | Y | B1 | (!A1&A2) | negative | 10 | 78.0 | 52.4 | 11.76 | 0.63 |
| tt_025C_1v80 | Y | B1 | (!A1&A2) | negative | 40 | 210.3 | 136.7 | 12.18 | -0.01 |
| tt_025C_1v80 | Y | B1 | (A1&!A2) | negative | 2 | 42.4 | 34.8 | 11.17 | -2.02 |
| tt_025C_1v80 | Y | B1 | (A1&!A2) | negative | 10 | 78.6 | 58.4 | 11.76 | 0.63 |
| tt_025C_1v80 | Y | B1 | (A1&!A2) | negative | 40 | 211.1 | 143.3 | 12.18 | -0.01 |
| tt_025C_1v80 | Y | B1 | (A1&A2) | negative | 2 | 41.6 | 25.6 | 11.17 | -2.02 |
| tt_025C_1v80 | Y | B1 | (A1&A2) | negative | 10 | 77.6 | 45.3 | 11.76 | 0.63 |
| tt_025C_1v80 | Y | B1 | (A1&A2) | negative | 40 | 209.9 | 113.0 | 12.18 | -0.01 |
| ss_100C_1v60 | Y | A1 | - | negative | 2 | 138.9 | 61.0 | 16.34 | 2.46 |
| ss_100C_1v60 | Y | A1 | - | negative | 10 | 236.7 | 97.8 | 16.15 | 1.94 |
| ss_100C_1v60 | Y | A1 | - | negative | 40 | 597.1 | 231.4 | 16.19 | 2.01 |
| ss_100C_1v60 | Y | A2 | - | negative | 2 | 122.2 | 53.5 | 14.25 | 0.33 |
| ss_100C_1v60 | Y | A2 | - | negative | 10 | 220.3 | 89.5 | 14.08 | 1.31 |
| ss_100C_1v60 | Y | A2 | - | negative | 40 | 581.0 | 222.4 | 14.15 | 0.95 |
| ss_100C_1v60 | Y | B1 | (!A1&A2) | negative | 2 | 51.9 | 42.9 | 9.58 | 0.48 |
| ss_100C_1v60 | Y | B1 | (!A1&A2) | negative | 10 | 98.1 | 79.0 | 9.66 | 0.98 |
| ss_100C_1v60 | Y | B1 | (!A1&A2) | negative | 40 | 266.8 | 212.0 | 9.90 | 0.72 |
| ff_n40C_1v95 | Y | A1 | - | negative | 2 | 86.5 | 27.7 | 21.92 | 0.39 |
| ff_n40C_1v95 | Y | A1 | - | negative | 10 | 149.6 | 45.0 | 22.23 | 1.31 |
| ff_n40C_1v95 | Y | A1 | - | negative | 40 | 382.5 | 104.8 | 22.46 | 0.06 |
| ff_n40C_1v95 | Y | A2 | - | negative | 2 | 76.2 | 24.4 | 19.09 | -0.90 |
| ff_n40C_1v95 | Y | A2 | - | negative | 10 | 139.2 | 41.8 | 19.40 | 0.66 |
| ff_n40C_1v95 | Y | A2 | - | negative | 40 | 372.3 | 101.3 | 19.69 | -0.43 |
| ff_n40C_1v95 | Y | B1 | (!A1&A2) | negative | 2 | 36.6 | 20.0 | 12.70 | -1.67 |
| ff_n40C_1v95 | Y | B1 | (!A1&A2) | negative | 10 | 68.8 | 38.3 | 13.23 | -0.11 |
| ff_n40C_1v95 | Y | B1 | (!A1&A2) | negative | 40 | 187.5 | 97.7 | 13.86 | -1.13 |
| tt_100C_1v80 | Y | A1 | - | negative | 2 | 96.9 | 44.3 | 20.79 | -0.16 |
| tt_100C_1v80 | Y | A1 | - | negative | 10 | 165.5 | 71.1 | 20.72 | 1.26 |
| tt_100C_1v80 | Y | A1 | - | negative | 40 | 418.0 | 167.9 | 20.66 | 1.06 |
| tt_100C_1v80 | Y | A2 | - | negative | 2 | 84.9 | 38.5 | 17.90 | -0.66 |
| tt_100C_1v80 | Y | A2 | - | negative | 10 | 153.6 | 65.0 | 17.86 | 1.00 |
| tt_100C_1v80 | Y | A2 | - | negative | 40 | 406.2 | 161.6 | 17.86 | 0.72 |
| tt_100C_1v80 | Y | B1 | (!A1&A2) | negative | 2 | 39.0 | 31.5 | 12.02 | -1.36 |
| tt_100C_1v80 | Y | B1 | (!A1&A2) | negative | 10 | 72.8 | 58.2 | 12.19 | -1.13 |
| tt_100C_1v80 | Y | B1 | (!A1&A2) | negative | 40 | 196.6 | 154.7 | 12.43 | -0.09 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.3657 |
| ss_100C_1v60 | 1.7394 |
| ff_n40C_1v95 | 0.1453 |
| tt_100C_1v80 | 13.6680 |

## Devices (schematic netlist)

```
.subckt urow333__o21ai_1 A1 A2 B1 VGND VNB VPB VPWR Y
XMN0_0 Y B1 m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_1 m1 A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMN0_2 m1 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.975 nf=1 m=1
XMP0_0 VPWR B1 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_1 n1 A2 Y VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
XMP0_2 VPWR A1 n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1.25 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
