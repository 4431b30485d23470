# Latches and clock gates on the 2.72 um row (issue 4)

Status: **4 of 7 cells done** and through every sign-off step on both rows (urow272 drawn,
urow333 from `urowlift retarget`: sch, Magic DRC full in both wrappers, KLayout deck, ext,
LVS, sim_tt, sim_ss, LEF, kit XOR): `dlxtp_1`, `dlxtn_1`, `dlxbp_1`, `dlclkp_1`.
Not yet drawn: dlrtp_1, dlclkp_4, sdlclkp_1 (see "What remains").

## Circuits (our own; devices nfet_01v8_lvt / pfet_01v8, L 0.15)

* **dlxtp_1** (D GATE VGND VNB VPB VPWR Q): I0 GATE->GB; C1 clocked inverter D->X, on
  while GATE=1 (N gate GATE, P gate GB); C2 clocked inverter Q->X, on while GATE=0
  (N GB, P GATE); I1 X->Q, two fingers.  12 devices, N 0.45 / P 0.72 (I1 0.90 / 1.44).
  13 sites (5.98 um).
* **dlclkp_1** (CLK GATE VGND VNB VPB VPWR GCLK): the same latch turned around
  (transparent while CLK=0: data stage C2 with N CKB / P CLK, feedback C1 with N CLK /
  P CKB, I1 X->M = latched enable), then NAND2(M, CLK) (CLK on the device next to the
  output) and I2 NB->GCLK, two fingers.  18 devices, 20 sites (9.20 um).

* **dlxtn_1** (D GATE_N VGND VNB VPB VPWR Q): dlclkp_1's latch alone (transparent while
  GATE_N=0: data stage C2 with N G / P GATE_N, feedback C1 with N GATE_N / P G, I1 X->Q,
  two fingers).  12 devices, 13 sites.
* **dlxbp_1** (D GATE VGND VNB VPB VPWR Q Q_N): dlxtp_1 plus I2 Q->Q_N (one finger,
  N 0.45 / P 0.72).  14 devices, 16 sites.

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

One figure per family, the worse of the two output edges, each cell within 5 %:

| family | target | cell | urow272 worse edge | urow333 worse edge |
|---|---|---|---|---|
| latches, D->Q | 205 ps | dlxtp_1 | 207.6 (D fall, +1.3 %) | 198.5 (-3.2 %) |
| | | dlxtn_1 | 212.7 (+3.8 %) | 207.4 (+1.2 %) |
| | | dlxbp_1 | 213.9 (+4.3 %) | 204.7 (-0.1 %) |
| clock gates, CLK->GCLK | 110 ps (272) / 95 ps (333) | dlclkp_1 | 114.7 (rise, +4.3 %) | 98.5 (rise, +3.7 %) |

Against the mission's 3.33-row speed targets: all three latches meet D->Q <= 210 ps on urow333
(worst 207.4 ps, dlxtn_1).  dlclkp_1 misses CLK->GCLK <= 90 ps: 98.5 / 91.9 ps on urow333.

A faster clock gate was drawn and measured (`char/latch/dlclkp_1_fast.tcl` / `.sch`, using
`lt_gate_out` in latch.tcl: NAND2 with 2 fingers per input laid out B A A B, CLK on the outer
gates, I2 2 fingers, I1 1 finger): it passes every step on urow272 at **100.0 / 84.2 ps** and
on urow333 at **86.5 / 76.2 ps** (meets 90 ps), but it is 21 sites wide and on urow333
(21 x 0.48 = 10.08 um) the array wrapper (tap | 3 cells | tap) fails LU.2/LU.3 (diffusion
more than 15 um from a tap).  It is therefore not the committed dlclkp_1.  The same limit
(about 20 sites) rules out dlclkp_4 drawn this way (it needs about 40 sites for 40 fF): those
cells need either a more compact latch or a tap inside the cell.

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

| cell | lib | corner | load | figure | ours (ps) | kit hd tt (ps) |
|---|---|---|---|---|---|---|
| dlxtp_1 | urow272 | tt | 10 fF | t_ck_q_rise | 135.0 | 345.7 |
| dlxtp_1 | urow272 | tt | 10 fF | t_ck_q_fall | 219.9 | 290.0 |
| dlxtp_1 | urow272 | tt | 10 fF | t_d_q_rise | 144.9 | 362.6 |
| dlxtp_1 | urow272 | tt | 10 fF | t_d_q_fall | 207.6 | 245.4 |
| dlxtp_1 | urow272 | tt | 10 fF | setup_rise | 98.9 | 194.7 |
| dlxtp_1 | urow272 | tt | 10 fF | setup_fall | 154.4 | 36.8 |
| dlxtp_1 | urow272 | tt | 10 fF | hold_rise | -98.8 | -183.0 |
| dlxtp_1 | urow272 | tt | 10 fF | hold_fall | -154.0 | -25.5 |
| dlxtp_1 | urow272 | ss | 10 fF | t_ck_q_rise | 210.3 | - |
| dlxtp_1 | urow272 | ss | 10 fF | t_ck_q_fall | 331.6 | - |
| dlxtp_1 | urow272 | ss | 10 fF | t_d_q_rise | 229.3 | - |
| dlxtp_1 | urow272 | ss | 10 fF | t_d_q_fall | 307.0 | - |
| dlxtp_1 | urow272 | ss | 10 fF | setup_rise | 166.7 | - |
| dlxtp_1 | urow272 | ss | 10 fF | setup_fall | 226.0 | - |
| dlxtp_1 | urow272 | ss | 10 fF | hold_rise | -166.6 | - |
| dlxtp_1 | urow272 | ss | 10 fF | hold_fall | -225.8 | - |
| dlxtn_1 | urow272 | tt | 10 fF | t_ck_q_rise | 194.2 | 429.1 |
| dlxtn_1 | urow272 | tt | 10 fF | t_ck_q_fall | 183.6 | 274.1 |
| dlxtn_1 | urow272 | tt | 10 fF | t_d_q_rise | 152.7 | 364.4 |
| dlxtn_1 | urow272 | tt | 10 fF | t_d_q_fall | 212.7 | 248.1 |
| dlxtn_1 | urow272 | tt | 10 fF | setup_rise | 74.5 | 158.2 |
| dlxtn_1 | urow272 | tt | 10 fF | setup_fall | 193.4 | 114.5 |
| dlxtn_1 | urow272 | tt | 10 fF | hold_rise | -74.5 | -148.1 |
| dlxtn_1 | urow272 | tt | 10 fF | hold_fall | -193.2 | -101.7 |
| dlxtn_1 | urow272 | ss | 10 fF | t_ck_q_rise | 295.3 | - |
| dlxtn_1 | urow272 | ss | 10 fF | t_ck_q_fall | 276.7 | - |
| dlxtn_1 | urow272 | ss | 10 fF | t_d_q_rise | 241.2 | - |
| dlxtn_1 | urow272 | ss | 10 fF | t_d_q_fall | 314.3 | - |
| dlxtn_1 | urow272 | ss | 10 fF | setup_rise | 132.2 | - |
| dlxtn_1 | urow272 | ss | 10 fF | setup_fall | 272.8 | - |
| dlxtn_1 | urow272 | ss | 10 fF | hold_rise | -132.1 | - |
| dlxtn_1 | urow272 | ss | 10 fF | hold_fall | -272.4 | - |
| dlxbp_1 | urow272 | tt | 10 fF | t_ck_q_rise | 142.8 | 361.1 |
| dlxbp_1 | urow272 | tt | 10 fF | t_ck_q_fall | 226.3 | 312.5 |
| dlxbp_1 | urow272 | tt | 10 fF | t_d_q_rise | 152.6 | 378.1 |
| dlxbp_1 | urow272 | tt | 10 fF | t_d_q_fall | 213.9 | 266.4 |
| dlxbp_1 | urow272 | tt | 10 fF | setup_rise | 101.8 | 204.3 |
| dlxbp_1 | urow272 | tt | 10 fF | setup_fall | 159.4 | 39.3 |
| dlxbp_1 | urow272 | tt | 10 fF | hold_rise | -101.8 | -190.3 |
| dlxbp_1 | urow272 | tt | 10 fF | hold_fall | -158.8 | -26.8 |
| dlxbp_1 | urow272 | ss | 10 fF | t_ck_q_rise | 220.9 | - |
| dlxbp_1 | urow272 | ss | 10 fF | t_ck_q_fall | 340.8 | - |
| dlxbp_1 | urow272 | ss | 10 fF | t_d_q_rise | 239.9 | - |
| dlxbp_1 | urow272 | ss | 10 fF | t_d_q_fall | 316.2 | - |
| dlxbp_1 | urow272 | ss | 10 fF | setup_rise | 171.9 | - |
| dlxbp_1 | urow272 | ss | 10 fF | setup_fall | 232.6 | - |
| dlxbp_1 | urow272 | ss | 10 fF | hold_rise | -171.8 | - |
| dlxbp_1 | urow272 | ss | 10 fF | hold_fall | -232.4 | - |
| dlclkp_1 | urow272 | tt | 10 fF | t_clk_gclk_rise | 114.7 | 167.1 |
| dlclkp_1 | urow272 | tt | 10 fF | t_clk_gclk_fall | 100.2 | 146.0 |
| dlclkp_1 | urow272 | tt | 10 fF | setup_rise | 64.7 | 103.3 |
| dlclkp_1 | urow272 | tt | 10 fF | setup_fall | 171.2 | 128.2 |
| dlclkp_1 | urow272 | tt | 10 fF | hold_rise | -64.6 | -57.3 |
| dlclkp_1 | urow272 | tt | 10 fF | hold_fall | -171.0 | -123.0 |
| dlclkp_1 | urow272 | tt | 10 fF | glitch (21 offsets x 2) | max GCLK when enabling 0.1 % VDD, min GCLK when disabling 90.0 % VDD, failures 0 | PASS |
| dlclkp_1 | urow272 | ss | 10 fF | t_clk_gclk_rise | 176.6 | - |
| dlclkp_1 | urow272 | ss | 10 fF | t_clk_gclk_fall | 144.5 | - |
| dlclkp_1 | urow272 | ss | 10 fF | setup_rise | 114.1 | - |
| dlclkp_1 | urow272 | ss | 10 fF | setup_fall | 242.0 | - |
| dlclkp_1 | urow272 | ss | 10 fF | hold_rise | -114.1 | - |
| dlclkp_1 | urow272 | ss | 10 fF | hold_fall | -235.1 | - |
| dlclkp_1 | urow272 | ss | 10 fF | glitch (21 offsets x 2) | max GCLK when enabling 0.2 % VDD, min GCLK when disabling 90.0 % VDD, failures 0 | PASS |

| dlxtp_1 | urow333 | tt | 10 fF | t_ck_q_rise | 115.7 | 345.7 |
| dlxtp_1 | urow333 | tt | 10 fF | t_ck_q_fall | 205.3 | 290.0 |
| dlxtp_1 | urow333 | tt | 10 fF | t_d_q_rise | 124.1 | 362.6 |
| dlxtp_1 | urow333 | tt | 10 fF | t_d_q_fall | 198.5 | 245.4 |
| dlxtp_1 | urow333 | tt | 10 fF | setup_rise | 82.9 | 194.7 |
| dlxtp_1 | urow333 | tt | 10 fF | setup_fall | 151.5 | 36.8 |
| dlxtp_1 | urow333 | tt | 10 fF | hold_rise | -82.8 | -183.0 |
| dlxtp_1 | urow333 | tt | 10 fF | hold_fall | -151.3 | -25.5 |
| dlxtp_1 | urow333 | ss | 10 fF | t_ck_q_rise | 172.4 | - |
| dlxtp_1 | urow333 | ss | 10 fF | t_ck_q_fall | 301.5 | - |
| dlxtp_1 | urow333 | ss | 10 fF | t_d_q_rise | 187.5 | - |
| dlxtp_1 | urow333 | ss | 10 fF | t_d_q_fall | 286.6 | - |
| dlxtp_1 | urow333 | ss | 10 fF | setup_rise | 131.2 | - |
| dlxtp_1 | urow333 | ss | 10 fF | setup_fall | 218.2 | - |
| dlxtp_1 | urow333 | ss | 10 fF | hold_rise | -131.1 | - |
| dlxtp_1 | urow333 | ss | 10 fF | hold_fall | -217.5 | - |
| dlxtn_1 | urow333 | tt | 10 fF | t_ck_q_rise | 176.2 | 429.1 |
| dlxtn_1 | urow333 | tt | 10 fF | t_ck_q_fall | 175.2 | 274.1 |
| dlxtn_1 | urow333 | tt | 10 fF | t_d_q_rise | 134.3 | 364.4 |
| dlxtn_1 | urow333 | tt | 10 fF | t_d_q_fall | 207.4 | 248.1 |
| dlxtn_1 | urow333 | tt | 10 fF | setup_rise | 62.9 | 158.2 |
| dlxtn_1 | urow333 | tt | 10 fF | setup_fall | 194.4 | 114.5 |
| dlxtn_1 | urow333 | tt | 10 fF | hold_rise | -62.8 | -148.1 |
| dlxtn_1 | urow333 | tt | 10 fF | hold_fall | -194.2 | -101.7 |
| dlxtn_1 | urow333 | ss | 10 fF | t_ck_q_rise | 257.4 | - |
| dlxtn_1 | urow333 | ss | 10 fF | t_ck_q_fall | 259.4 | - |
| dlxtn_1 | urow333 | ss | 10 fF | t_d_q_rise | 203.2 | - |
| dlxtn_1 | urow333 | ss | 10 fF | t_d_q_fall | 300.0 | - |
| dlxtn_1 | urow333 | ss | 10 fF | setup_rise | 104.6 | - |
| dlxtn_1 | urow333 | ss | 10 fF | setup_fall | 270.6 | - |
| dlxtn_1 | urow333 | ss | 10 fF | hold_rise | -104.5 | - |
| dlxtn_1 | urow333 | ss | 10 fF | hold_fall | -270.1 | - |
| dlxbp_1 | urow333 | tt | 10 fF | t_ck_q_rise | 123.6 | 361.1 |
| dlxbp_1 | urow333 | tt | 10 fF | t_ck_q_fall | 211.5 | 312.5 |
| dlxbp_1 | urow333 | tt | 10 fF | t_d_q_rise | 131.9 | 378.1 |
| dlxbp_1 | urow333 | tt | 10 fF | t_d_q_fall | 204.7 | 266.4 |
| dlxbp_1 | urow333 | tt | 10 fF | setup_rise | 85.2 | 204.3 |
| dlxbp_1 | urow333 | tt | 10 fF | setup_fall | 156.5 | 39.3 |
| dlxbp_1 | urow333 | tt | 10 fF | hold_rise | -85.1 | -190.3 |
| dlxbp_1 | urow333 | tt | 10 fF | hold_fall | -156.1 | -26.8 |
| dlxbp_1 | urow333 | ss | 10 fF | t_ck_q_rise | 182.7 | - |
| dlxbp_1 | urow333 | ss | 10 fF | t_ck_q_fall | 310.0 | - |
| dlxbp_1 | urow333 | ss | 10 fF | t_d_q_rise | 197.7 | - |
| dlxbp_1 | urow333 | ss | 10 fF | t_d_q_fall | 295.2 | - |
| dlxbp_1 | urow333 | ss | 10 fF | setup_rise | 135.3 | - |
| dlxbp_1 | urow333 | ss | 10 fF | setup_fall | 224.7 | - |
| dlxbp_1 | urow333 | ss | 10 fF | hold_rise | -135.2 | - |
| dlxbp_1 | urow333 | ss | 10 fF | hold_fall | -224.0 | - |
| dlclkp_1 | urow333 | tt | 10 fF | t_clk_gclk_rise | 98.5 | 167.1 |
| dlclkp_1 | urow333 | tt | 10 fF | t_clk_gclk_fall | 91.9 | 146.0 |
| dlclkp_1 | urow333 | tt | 10 fF | setup_rise | 56.1 | 103.3 |
| dlclkp_1 | urow333 | tt | 10 fF | setup_fall | 175.8 | 128.2 |
| dlclkp_1 | urow333 | tt | 10 fF | hold_rise | -56.1 | -57.3 |
| dlclkp_1 | urow333 | tt | 10 fF | hold_fall | -175.7 | -123.0 |
| dlclkp_1 | urow333 | tt | 10 fF | glitch (21 offsets x 2) | max GCLK when enabling 0.1 % VDD, min GCLK when disabling 90.3 % VDD, failures 0 | PASS |
| dlclkp_1 | urow333 | ss | 10 fF | t_clk_gclk_rise | 145.5 | - |
| dlclkp_1 | urow333 | ss | 10 fF | t_clk_gclk_fall | 128.3 | - |
| dlclkp_1 | urow333 | ss | 10 fF | setup_rise | 92.6 | - |
| dlclkp_1 | urow333 | ss | 10 fF | setup_fall | 245.2 | - |
| dlclkp_1 | urow333 | ss | 10 fF | hold_rise | -92.5 | - |
| dlclkp_1 | urow333 | ss | 10 fF | hold_fall | -242.9 | - |
| dlclkp_1 | urow333 | ss | 10 fF | glitch (21 offsets x 2) | max GCLK when enabling 0.2 % VDD, min GCLK when disabling 90.3 % VDD, failures 0 | PASS |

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

| D and GATE_N swapped on dlxtn_1 | LVS and sim_seq |

Also: a transparent-low model against the transparent-high netlist fails, a model that
does not hold fails, the stimulus has one event per step and covers D toggling in both
clock states; an untouched copy passes LVS and simulation.

## Regenerate

    for c in dlxtp_1 dlxtn_1 dlxbp_1 dlclkp_1; do flow/draw.sh urow272 $c; done   # .mag from the scripts
    make -j8 sch drc lvs sim lef xor; make -j8 LIB=urow333 sch drc lvs sim lef xor  # sign-off stamps
    .venv/bin/python char/latch/bench.py dlxtp_1 dlxtn_1 dlxbp_1 dlclkp_1 --out build/urow272/char/latch_bench.md
    .venv/bin/python char/latch/bench.py dlxtp_1 dlxtn_1 dlxbp_1 dlclkp_1 --lib urow333 --out build/urow333/char/latch_bench.md
    .venv/bin/pytest -q tests/test_latch.py

## What remains

* dlrtp_1: RESET_B needs reset on the storage loop (proposal: a P pull-up on X gated by
  RESET_B and one N footer gated by RESET_B under both clocked inverters' N stacks, so Q = !X
  stays a plain inverter); not drawn.  RESET_B->Q is therefore not benched (bench.py holds
  any RESET_B inactive).
* dlclkp_4 and sdlclkp_1: not drawn.  Both must fit about 20 sites to pass the array
  wrapper's tap-distance check on urow333 (see Delay targets); sdlclkp_1 also needs a route
  for the OR of GATE and SCE into the data stage, which the met1 already used for X, M and
  CLK leaves no room for in this latch's plan.
* dlclkp_1 misses <= 90 ps on urow333 (98.5 ps); the faster variant above meets it but is
  one site too wide.
* Setup and hold come out as one boundary (setup = -hold) because both criteria are the
  same capture decision in a noise-free simulation; a delay-degradation criterion (as in
  the kit's Liberty) would separate them.
