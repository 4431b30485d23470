# urow272__and2_4

![layout](img/and2_4.svg) ![symbol](img/and2_4.sym.svg)

Size 4.60 x 2.72 um (10 sites of urow272_site), area 12.5120 um^2.

## Pins

| pin | direction | use | capacitance tt (fF) |
|---|---|---|---|
| A | input | signal | 6.19 |
| B | input | signal | 6.13 |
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
| tt_025C_1v80 | X | A | - | positive | 2 | 62.3 | 63.1 | 11.27 | 32.02 |
| tt_025C_1v80 | X | A | - | positive | 10 | 80.0 | 74.9 | 11.94 | 33.00 |
| tt_025C_1v80 | X | A | - | positive | 40 | 137.3 | 107.0 | 13.82 | 33.93 |
| tt_025C_1v80 | X | B | - | positive | 2 | 66.2 | 71.6 | 11.94 | 38.84 |
| tt_025C_1v80 | X | B | - | positive | 10 | 83.9 | 83.9 | 12.64 | 39.58 |
| tt_025C_1v80 | X | B | - | positive | 40 | 141.2 | 116.5 | 13.92 | 40.56 |
| ss_100C_1v60 | X | A | - | positive | 2 | 93.5 | 85.4 | 9.80 | 25.77 |
| ss_100C_1v60 | X | A | - | positive | 10 | 117.7 | 102.3 | 11.07 | 26.71 |
| ss_100C_1v60 | X | A | - | positive | 40 | 192.4 | 149.4 | 11.92 | 27.31 |
| ss_100C_1v60 | X | B | - | positive | 2 | 101.6 | 96.5 | 10.36 | 31.17 |
| ss_100C_1v60 | X | B | - | positive | 10 | 125.9 | 113.8 | 12.16 | 31.65 |
| ss_100C_1v60 | X | B | - | positive | 40 | 200.7 | 161.5 | 12.36 | 32.65 |
| ff_n40C_1v95 | X | A | - | positive | 2 | 46.4 | 52.4 | 12.17 | 37.60 |
| ff_n40C_1v95 | X | A | - | positive | 10 | 61.5 | 61.8 | 12.34 | 38.23 |
| ff_n40C_1v95 | X | A | - | positive | 40 | 113.2 | 86.3 | 13.23 | 39.12 |
| ff_n40C_1v95 | X | B | - | positive | 2 | 48.2 | 59.4 | 12.86 | 45.39 |
| ff_n40C_1v95 | X | B | - | positive | 10 | 63.3 | 69.5 | 13.11 | 45.84 |
| ff_n40C_1v95 | X | B | - | positive | 40 | 115.0 | 94.6 | 14.16 | 46.75 |
| tt_100C_1v80 | X | A | - | positive | 2 | 65.0 | 61.0 | 12.47 | 34.18 |
| tt_100C_1v80 | X | A | - | positive | 10 | 82.4 | 73.6 | 12.97 | 34.80 |
| tt_100C_1v80 | X | A | - | positive | 40 | 136.6 | 108.6 | 13.24 | 35.53 |
| tt_100C_1v80 | X | B | - | positive | 2 | 69.5 | 68.8 | 13.09 | 41.40 |
| tt_100C_1v80 | X | B | - | positive | 10 | 86.9 | 81.9 | 13.60 | 41.87 |
| tt_100C_1v80 | X | B | - | positive | 40 | 141.1 | 117.5 | 13.71 | 42.56 |

## Leakage

| corner | average (nW) |
|---|---|
| tt_025C_1v80 | 1.7851 |
| ss_100C_1v60 | 9.3201 |
| ff_n40C_1v95 | 0.5344 |
| tt_100C_1v80 | 67.7857 |

## Devices (schematic netlist)

```
.subckt urow272__and2_4 A B VGND VNB VPB VPWR X
XMN0_0 nx A s0m1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.3 nf=1 m=1
XMN0_1 s0m1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.3 nf=1 m=1
XMP0_0 VPWR A nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
XMP0_1 VPWR B nx VPB sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
XMN1 X nx VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.95 nf=1 m=1
XMP1 VPWR nx X VPB sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 m=1
.ends
```

Regenerate: `make signoff lib` (this page: `python -m urowlift.datasheet`).
