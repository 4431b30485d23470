# urow272__or2_2

![layout](img/or2_2.svg) ![symbol](img/or2_2.sym.svg)

Size 3.22 x 2.72 um (7 sites of urow272_site), area 8.7584 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 3.14 |
| B | input | signal | 3.14 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| X | output | signal |  |

## Function

- X = (A) | (B)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | X | A | - | positive | 2 | 64.0 | 135.1 | 11.05 | 24.34 |
| tt_025C_1v80 | X | A | - | positive | 10 | 88.3 | 160.1 | 10.60 | 24.27 |
| tt_025C_1v80 | X | A | - | positive | 40 | 172.4 | 219.5 | 11.39 | 24.81 |
| tt_025C_1v80 | X | B | - | positive | 2 | 59.5 | 122.1 | 9.80 | 22.07 |
| tt_025C_1v80 | X | B | - | positive | 10 | 83.6 | 147.0 | 9.73 | 22.10 |
| tt_025C_1v80 | X | B | - | positive | 40 | 167.5 | 206.4 | 10.55 | 22.63 |
| ss_100C_1v60 | X | A | - | positive | 2 | 92.0 | 194.3 | 8.74 | 19.16 |
| ss_100C_1v60 | X | A | - | positive | 10 | 124.4 | 230.0 | 9.32 | 19.79 |
| ss_100C_1v60 | X | A | - | positive | 40 | 232.6 | 316.0 | 9.87 | 20.23 |
| ss_100C_1v60 | X | B | - | positive | 2 | 84.8 | 176.6 | 7.83 | 17.48 |
| ss_100C_1v60 | X | B | - | positive | 10 | 116.8 | 212.2 | 8.09 | 17.98 |
| ss_100C_1v60 | X | B | - | positive | 40 | 224.6 | 298.2 | 8.26 | 18.42 |
| ff_n40C_1v95 | X | A | - | positive | 2 | 49.2 | 106.4 | 11.65 | 29.10 |
| ff_n40C_1v95 | X | A | - | positive | 10 | 70.5 | 125.7 | 12.09 | 27.98 |
| ff_n40C_1v95 | X | A | - | positive | 40 | 147.2 | 171.0 | 12.18 | 29.28 |
| ff_n40C_1v95 | X | B | - | positive | 2 | 46.0 | 95.5 | 10.63 | 26.90 |
| ff_n40C_1v95 | X | B | - | positive | 10 | 67.2 | 114.7 | 11.25 | 25.60 |
| ff_n40C_1v95 | X | B | - | positive | 40 | 143.8 | 160.1 | 11.28 | 26.74 |
| tt_100C_1v80 | X | A | - | positive | 2 | 66.6 | 129.2 | 11.07 | 26.36 |
| tt_100C_1v80 | X | A | - | positive | 10 | 90.0 | 154.7 | 11.54 | 25.99 |
| tt_100C_1v80 | X | A | - | positive | 40 | 168.5 | 217.9 | 11.49 | 26.34 |
| tt_100C_1v80 | X | B | - | positive | 2 | 61.2 | 116.7 | 9.95 | 24.03 |
| tt_100C_1v80 | X | B | - | positive | 10 | 84.3 | 142.1 | 10.48 | 23.75 |
| tt_100C_1v80 | X | B | - | positive | 40 | 162.6 | 205.4 | 10.35 | 23.93 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.5239 |
| ss_100C_1v60 | 2.7109 |
| ff_n40C_1v95 | 0.1943 |
| tt_100C_1v80 | 19.0466 |

## Devices (schematic netlist)

```
.subckt urow272__or2_2 A B VGND VNB VPB VPWR X
XMN0_0 nx A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_1 nx B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMP0_0 s0n1 B nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_1 VPWR A s0n1 VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMN1 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.3 nf=1 m=1
XMP1 VPWR nx X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
