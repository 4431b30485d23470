# Latches and clock gates on the 2.72 um row (issue 4)

Status: **2 of 7 cells done** and through every sign-off step (sch, Magic DRC full in
both wrappers, KLayout deck, ext, LVS, sim_tt, sim_ss, LEF, kit XOR):
`urow272__dlxtp_1` and `urow272__dlclkp_1`.  Not yet drawn: dlxtn_1, dlxbp_1, dlrtp_1,
dlclkp_4, sdlclkp_1 (see "What remains").

## Circuits (our own; devices nfet_01v8_lvt / pfet_01v8, L 0.15)

* **dlxtp_1** (D GATE VGND VNB VPB VPWR Q): I0 GATE->GB; C1 clocked inverter D->X, on
  while GATE=1 (N gate GATE, P gate GB); C2 clocked inverter Q->X, on while GATE=0
  (N GB, P GATE); I1 X->Q, two fingers.  12 devices, N 0.45 / P 0.72 (I1 0.90 / 1.44).
  13 sites (5.98 um).
* **dlclkp_1** (CLK GATE VGND VNB VPB VPWR GCLK): the same latch turned around
  (transparent while CLK=0: data stage C2 with N CKB / P CLK, feedback C1 with N CLK /
  P CKB, I1 X->M = latched enable), then NAND2(M, CLK) (CLK on the device next to the
  output) and I2 NB->GCLK, two fingers.  18 devices, 20 sites (9.20 um).

Layout (`cells/common/latch.tcl`, procedures `lt_*`): a clocked inverter needs gates whose
N and P halves carry opposite clocks.  The diffusions are kept at N 0.45 / P 0.72 so that the
N-P gap holds two rows of poly contacts (low row y 0.96 for N halves: licon.14 0.19 from
ndiff; high row y 1.445 for P halves: licon.9+psdm.5a 0.235 from pdiff; 0.485 apart so two
0.27 poly pads keep poly.2).  Split gates jog their halves sideways in poly under the
drain's li1 strip to contacts outside the stack; GATE/CLK runs in poly from the clocked
inverter into the clock inverter's gate and on to the second clocked inverter, so the
clock nets need no met1.  met1 (0.23 wide, mcon pads 0.29 x 0.23) carries X between the
two clocked inverters and the feedback net; pins are on li1.  Area was not minimised
(speed first): kit dlxtp_1 is 9 sites, dlclkp_1 8.

## Delay targets (tt 25 C 1.8 V, 10 fF, extracted C netlist)

One figure per family, the worse of the two output edges:

| family | target | cell | worse edge | within 5 % |
|---|---|---|---|---|
| latches, D->Q | 200 ps | dlxtp_1 | 207.6 ps (D fall) | yes (+3.8 %) |
| clock gates, CLK->GCLK | 110 ps (dlclkp_4 at 40 fF) | dlclkp_1 | 114.7 ps (rise) | yes (+4.3 %) |

Against the mission's 3.33-row speed targets: dlxtp_1 D->Q 145/208 ps meets <= 210 ps;
dlclkp_1 CLK->GCLK 115/100 ps misses <= 90 ps (needs a wider NAND/output stage; not done).

## Benches (`char/latch/bench.py`, extracted netlist, tt and ss)

Criteria (also in the script's docstring): 50 ps 0-100 % ramps (the kit figures are read at
0.03 ns, the same ramp 20-80 %), delays 50 %-50 %.  Latch setup: D changes s before the
closing clock edge, pass = Q holds the new value 2.8 ns later (>0.9/<0.1 VDD); hold: D
changes h after the edge, pass = Q keeps the old value and never crosses 50 % VDD.  Clock
gate setup/hold of GATE against CLK rise: pass = a full GCLK pulse (>0.9 VDD 0.1 ns before
CLK falls, and from 0.35 ns after the edge on, for hold) or none at all (<0.1 VDD for the
whole high phase).  Both by bisection, 14 halvings of a 1.3 ns interval (0.08 ps), inside
one ngspice session.  Glitch test: CLK high 1 ns; GATE toggles at 21 offsets 0..1 ns after
CLK rise (50 ps = 5 % steps), both directions; enabling: GCLK must stay < 0.1 VDD;
disabling: GCLK must stay > 0.9 VDD from its first 0.9 VDD crossing until CLK falls.

| cell | corner | figure | ours (ps) | kit hd tt (ps) |
|---|---|---|---|---|
| dlxtp_1 | tt | GATE->Q rise / fall | 135.0 / 219.9 | 345.7 / 290.0 |
| dlxtp_1 | tt | D->Q rise / fall | 144.9 / 207.6 | 362.6 / 245.4 |
| dlxtp_1 | tt | setup D rise / fall | 98.9 / 154.4 | 194.7 / 36.8 |
| dlxtp_1 | tt | hold D rise / fall | -98.8 / -154.0 | -183.0 / -25.5 |
| dlxtp_1 | ss | GATE->Q rise / fall | 210.3 / 331.6 | - |
| dlxtp_1 | ss | D->Q rise / fall | 229.3 / 307.0 | - |
| dlxtp_1 | ss | setup D rise / fall | 166.7 / 226.0 | - |
| dlxtp_1 | ss | hold D rise / fall | -166.6 / -225.8 | - |
| dlclkp_1 | tt | CLK->GCLK rise / fall | 114.7 / 100.2 | 167.1 / 146.0 |
| dlclkp_1 | tt | setup GATE rise / fall | 64.7 / 171.2 | 103.3 / 128.2 |
| dlclkp_1 | tt | hold GATE rise / fall | -64.6 / -171.0 | -57.3 / -123.0 |
| dlclkp_1 | tt | glitch | max 0.1 % VDD enabling, min 90.0 % VDD disabling*, 0 failures: PASS | |
| dlclkp_1 | ss | CLK->GCLK rise / fall | 176.6 / 144.5 | - |
| dlclkp_1 | ss | setup GATE rise / fall | 114.1 / 242.0 | - |
| dlclkp_1 | ss | hold GATE rise / fall | -114.1 / -235.1 | - |
| dlclkp_1 | ss | glitch | max 0.2 % VDD enabling, min 90.0 % VDD disabling*, 0 failures: PASS | |

\* the window starts at GCLK's first 0.9 VDD crossing, so the minimum is that point: GCLK
never drooped below it.  Kit figures: `sky130_fd_sc_hd__tt_025C_1v80.lib`, same-named cell,
0.03 ns transition, same load (read only for comparison, `char/latch/liberty.py`).

## Sign-off simulation (`src/urowlift/sim_seq.py`, `check_seq`)

Clocked vectors: every 2 ns step changes either the clock pin or the data pins, never
both; for each starting clock level and each data vector: clock, load data, flip clock,
walk all data vectors (so data toggles with the latch open and closed, and a clock gate's
enable toggles with CLK high and low).  Expected outputs come from the cell's Verilog model
run in iverilog on the same timed stimulus, sampled 50 ps before each step ends (x only
allowed before the latch is first opened, at most 3 steps).  Pass >0.9 / <0.1 VDD.

## Planted faults (`tests/test_latch.py`)

Both damage a copy of the .mag with Magic commands (labels erased and re-made so the two
pins exchange nets while the port order stays put):

| fault | caught by |
|---|---|
| CLK and GATE swapped on dlclkp_1 | LVS (netgen: circuits do not match) and sim_seq (steps where GCLK differs) |
| D and GATE swapped on dlxtp_1 | LVS and sim_seq |

Also: a transparent-low model against the transparent-high netlist fails, a model that
does not hold fails, the stimulus has one event per step and covers D toggling in both
clock states; an untouched copy passes LVS and simulation.

## Regenerate

    flow/draw.sh urow272 dlxtp_1; flow/draw.sh urow272 dlclkp_1   # .mag from the scripts
    make -j8 sch drc lvs sim lef xor                                # sign-off stamps
    .venv/bin/python char/latch/bench.py dlxtp_1 dlclkp_1 --out build/urow272/char/latch_bench.md
    .venv/bin/pytest -q tests/test_latch.py

## What remains

* dlxtn_1: dlxtp_1 with the data and feedback stages' roles swapped (as done in
  dlclkp_1's latch), D on C2's gate contact, Q back to C1 on met1.
* dlxbp_1: dlxtp_1 plus a Q_N output (one more inverter, on Q).
* dlrtp_1: RESET_B needs NAND/NOR-style clocked stages (reset on the feedback and data
  stages); not designed.
* dlclkp_4: dlclkp_1 with a 4-5 finger output stage and a wider NAND for 110 ps at 40 fF.
* sdlclkp_1: dlclkp_1 with an OR (NOR + inverter) of GATE and SCE ahead of the latch.
* The clock-gate speed target of the mission (<= 90 ps) is not met (115 ps).
* The bench handles a RESET_B pin by holding it inactive; RESET_B->Q is not measured.
