# urow272__and3_1

![layout](img/and3_1.svg) ![symbol](img/and3_1.sym.svg)

Size 3.22 x 2.72 um (7 sites of urow272_site), area 8.7584 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 3.17 |
| B | input | signal | 3.16 |
| C | input | signal | 3.15 |
| VGND | bidirectional | ground |  |
| VNB | bidirectional | ground |  |
| VPB | bidirectional | power |  |
| VPWR | bidirectional | power |  |
| X | output | signal |  |

## Function

- X = (A&B&C)

## Delay and energy

Input transition 37.5 ps (20-80 %, = 50 ps 10-90 %); delay 50 %-50 %; internal energy per output edge (fJ; on a rising output the load's own C V^2 excluded). One arc per input and state of the other inputs that passes it (the `when` of the Liberty).

| corner | output | arc | when | sense | load (fF) | rise (ps) | fall (ps) | energy rise (fJ) | energy fall (fJ) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | X | A | - | positive | 2 | 89.4 | 72.2 | 5.62 | 15.55 |
| tt_025C_1v80 | X | A | - | positive | 10 | 139.0 | 100.1 | 6.00 | 15.89 |
| tt_025C_1v80 | X | A | - | positive | 40 | 306.1 | 184.1 | 6.60 | 16.02 |
| tt_025C_1v80 | X | B | - | positive | 2 | 95.0 | 79.5 | 6.04 | 18.28 |
| tt_025C_1v80 | X | B | - | positive | 10 | 144.6 | 107.8 | 6.42 | 18.64 |
| tt_025C_1v80 | X | B | - | positive | 40 | 311.7 | 192.2 | 7.07 | 18.81 |
| tt_025C_1v80 | X | C | - | positive | 2 | 97.5 | 85.5 | 5.92 | 21.00 |
| tt_025C_1v80 | X | C | - | positive | 10 | 147.1 | 114.5 | 6.33 | 21.35 |
| tt_025C_1v80 | X | C | - | positive | 40 | 314.2 | 199.4 | 7.07 | 21.52 |
| ss_100C_1v60 | X | A | - | positive | 2 | 140.2 | 99.7 | 5.05 | 13.07 |
| ss_100C_1v60 | X | A | - | positive | 10 | 207.7 | 140.3 | 5.54 | 13.76 |
| ss_100C_1v60 | X | A | - | positive | 40 | 422.2 | 266.7 | 6.01 | 13.09 |
| ss_100C_1v60 | X | B | - | positive | 2 | 151.9 | 109.2 | 5.39 | 14.63 |
| ss_100C_1v60 | X | B | - | positive | 10 | 219.3 | 150.4 | 5.86 | 15.99 |
| ss_100C_1v60 | X | B | - | positive | 40 | 433.9 | 277.3 | 6.14 | 15.34 |
| ss_100C_1v60 | X | C | - | positive | 2 | 157.5 | 116.8 | 5.30 | 16.97 |
| ss_100C_1v60 | X | C | - | positive | 10 | 224.9 | 158.7 | 5.92 | 18.17 |
| ss_100C_1v60 | X | C | - | positive | 40 | 439.6 | 286.3 | 6.41 | 17.49 |
| ff_n40C_1v95 | X | A | - | positive | 2 | 65.1 | 58.9 | 5.85 | 17.82 |
| ff_n40C_1v95 | X | A | - | positive | 10 | 108.1 | 80.3 | 6.99 | 18.13 |
| ff_n40C_1v95 | X | A | - | positive | 40 | 260.0 | 142.3 | 6.18 | 18.37 |
| ff_n40C_1v95 | X | B | - | positive | 2 | 67.8 | 65.0 | 6.30 | 20.96 |
| ff_n40C_1v95 | X | B | - | positive | 10 | 110.8 | 87.1 | 7.45 | 21.28 |
| ff_n40C_1v95 | X | B | - | positive | 40 | 262.7 | 149.4 | 6.57 | 21.54 |
| ff_n40C_1v95 | X | C | - | positive | 2 | 68.4 | 70.4 | 6.15 | 24.12 |
| ff_n40C_1v95 | X | C | - | positive | 10 | 111.5 | 93.1 | 7.35 | 24.42 |
| ff_n40C_1v95 | X | C | - | positive | 40 | 263.4 | 155.9 | 6.51 | 24.69 |
| tt_100C_1v80 | X | A | - | positive | 2 | 93.7 | 70.4 | 6.25 | 16.25 |
| tt_100C_1v80 | X | A | - | positive | 10 | 142.1 | 100.5 | 6.55 | 16.60 |
| tt_100C_1v80 | X | A | - | positive | 40 | 297.8 | 193.5 | 6.75 | 16.72 |
| tt_100C_1v80 | X | B | - | positive | 2 | 100.4 | 77.1 | 7.46 | 19.18 |
| tt_100C_1v80 | X | B | - | positive | 10 | 148.8 | 107.8 | 7.23 | 19.48 |
| tt_100C_1v80 | X | B | - | positive | 40 | 304.4 | 201.1 | 8.56 | 19.66 |
| tt_100C_1v80 | X | C | - | positive | 2 | 103.6 | 82.6 | 7.78 | 22.04 |
| tt_100C_1v80 | X | C | - | positive | 10 | 152.0 | 113.9 | 7.18 | 22.31 |
| tt_100C_1v80 | X | C | - | positive | 40 | 307.6 | 207.8 | 8.88 | 22.49 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 0.7167 |
| ss_100C_1v60 | 3.6103 |
| ff_n40C_1v95 | 0.2412 |
| tt_100C_1v80 | 26.0866 |

## Devices (schematic netlist)

```
.subckt urow272__and3_1 A B C VGND VNB VPB VPWR X
XMN0_0 nx A s0m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_1 s0m1 B s0m2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMN0_2 s0m2 C VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMP0_0 VPWR A nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_1 VPWR B nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMP0_2 VPWR C nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XMN1 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.65 nf=1 m=1
XMP1 VPWR nx X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
