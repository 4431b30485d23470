# urow272__and2_1

![layout](img/and2_1.svg) ![symbol](img/and2_1.sym.svg)

Size 2.76 x 2.72 um (6 sites of urow272_site), area 7.5072 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 3.19 |
| B | input | signal | 3.18 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| X | output | signal |  |

## Function

- X = (A&B)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | X | A | - | positive | 2 | 73.5 | 70.0 | 5.14 | 14.92 |
| tt_025C_1v80 | X | A | - | positive | 10 | 120.2 | 97.4 | 5.61 | 15.36 |
| tt_025C_1v80 | X | A | - | positive | 40 | 286.7 | 181.1 | 6.41 | 15.43 |
| tt_025C_1v80 | X | B | - | positive | 2 | 75.8 | 77.3 | 5.40 | 17.74 |
| tt_025C_1v80 | X | B | - | positive | 10 | 122.6 | 105.2 | 5.87 | 18.14 |
| tt_025C_1v80 | X | B | - | positive | 40 | 289.0 | 189.2 | 6.57 | 18.24 |
| ss_100C_1v60 | X | A | - | positive | 2 | 110.6 | 96.6 | 4.55 | 12.24 |
| ss_100C_1v60 | X | A | - | positive | 10 | 172.1 | 136.6 | 5.20 | 12.45 |
| ss_100C_1v60 | X | A | - | positive | 40 | 385.8 | 262.7 | 5.14 | 12.72 |
| ss_100C_1v60 | X | B | - | positive | 2 | 116.3 | 106.0 | 4.82 | 14.44 |
| ss_100C_1v60 | X | B | - | positive | 10 | 177.8 | 146.5 | 5.39 | 14.67 |
| ss_100C_1v60 | X | B | - | positive | 40 | 391.4 | 273.1 | 5.37 | 15.03 |
| ff_n40C_1v95 | X | A | - | positive | 2 | 55.1 | 57.2 | 6.12 | 17.18 |
| ff_n40C_1v95 | X | A | - | positive | 10 | 96.8 | 78.1 | 5.97 | 17.59 |
| ff_n40C_1v95 | X | A | - | positive | 40 | 248.9 | 139.9 | 5.90 | 17.83 |
| ff_n40C_1v95 | X | B | - | positive | 2 | 55.8 | 63.4 | 6.50 | 20.38 |
| ff_n40C_1v95 | X | B | - | positive | 10 | 97.6 | 85.0 | 6.25 | 20.77 |
| ff_n40C_1v95 | X | B | - | positive | 40 | 249.6 | 147.0 | 6.23 | 21.02 |
| tt_100C_1v80 | X | A | - | positive | 2 | 76.2 | 68.4 | 5.70 | 15.75 |
| tt_100C_1v80 | X | A | - | positive | 10 | 120.7 | 98.0 | 6.01 | 16.07 |
| tt_100C_1v80 | X | A | - | positive | 40 | 275.2 | 190.8 | 6.59 | 16.41 |
| tt_100C_1v80 | X | B | - | positive | 2 | 78.8 | 75.1 | 6.00 | 18.68 |
| tt_100C_1v80 | X | B | - | positive | 10 | 123.3 | 105.3 | 6.25 | 18.97 |
| tt_100C_1v80 | X | B | - | positive | 40 | 277.8 | 198.3 | 6.79 | 19.31 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.6977 |
| ss_100C_1v60 | 3.5986 |
| ff_n40C_1v95 | 0.2183 |
| tt_100C_1v80 | 26.0963 |

## Devices (schematic netlist)

```
.subckt urow272__and2_1 A B VGND VNB VPB VPWR X
XMN0_0 nx A s0m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_1 s0m1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMP0_0 VPWR A nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_1 VPWR B nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMN1 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMP1 VPWR nx X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
