# Latches and clock gates on the 2.72 um row (issue 4)

Status: **all 7 cells done** and through every sign-off step on both rows (urow272 drawn,
urow333 from `urowlift retarget`: sch, Magic DRC full in both wrappers, KLayout deck, ext,
LVS, sim_tt, sim_ss, LEF, kit XOR): `dlxtp_1`, `dlxtn_1`, `dlxbp_1`, `dlclkp_1`, `dlclkp_4`,
`sdlclkp_1`, `dlrtp_1`.

## Circuits (our own; devices nfet_01v8_lvt / pfet_01v8, L 0.15)

* **dlxtp_1** (D GATE VGND VNB VPB VPWR Q): I0 GATE->GB; C1 clocked inverter D->X, on
  while GATE=1 (N gate GATE, P gate GB); C2 clocked inverter Q->X, on while GATE=0
  (N GB, P GATE); I1 X->Q, two fingers.  12 devices, N 0.45 / P 0.72 (I1 0.90 / 1.44).
  13 sites (5.98 um).
* **dlclkp_1** (CLK GATE VGND VNB VPB VPWR GCLK): the same latch turned around
  (transparent while CLK=0: data stage C2 with N CKB / P CLK, feedback C1 with N CLK /
  P CKB, I1 X->M = latched enable, one finger), then NAND2(M, CLK) with 2 fingers per input
  laid out B A A B (CLK on the outer gates, `lt_gate_out`) and I2 NB->GCLK, two fingers.
  24 devices, 21 sites (9.66 um; urow333 10.08 um).  (Was the 20-site variant with a
  1-finger NAND and a 2-finger I1: 98.5 ps on urow333; replaced by this faster one.)
* **dlclkp_4** (same pins): dlclkp_1 scaled x4 for 40 fF: four NAND units (8 fingers per
  input), I2 of 8 fingers (N 3.6 / P 5.76), I1 two fingers (M drives the four units).
  62 devices, 46 sites (21.16 um; urow333 22.08 um).
* **sdlclkp_1** (CLK GATE SCE VGND VNB VPB VPWR GCLK): EN = GATE | SCE, the OR folded into
  the latch's input stage: C2 is a clocked NOR2, N X-CKB-n2 then GATE || SCE to VGND,
  P two chains X-CLK-SCE-GATE-VPWR and X-CLK-GATE-SCE-VPWR (the second a P-only stack
  with no N under it).  X = !EN, M = EN, and the output side (NAND(M, CLK), I2) is
  dlclkp_1's.  C2's N and I1's N are 0.565 wide (only li1 in the low row above them).
  29 devices, 26 sites (11.96 um; urow333 12.48 um).  (Was a static NOR2 before C2 with
  the NAND on X: GATE setup 246.0 / 207.2 ps.)
* **dlrtp_1** (D GATE RESET_B VGND VNB VPB VPWR Q): dlxtp_1 with I1 (X->Q) replaced by
  NOR2(X, RST), RST = !RESET_B from an inverter I3.  Reset forces Q low in either GATE
  state, and C2 (input Q) then holds X high, so the reset value is held after RESET_B
  rises.  NOR2: 2 fingers per input (N 0.9 / 0.9 parallel, P 1.44 series), X next to the
  output and RST next to VPWR so the stack's middle node stays at VPWR while RESET_B is
  high (Q does not charge it: 212.9 ps instead of 221.5 ps D fall->Q on urow272).
  16 devices, 18 sites (8.28 um).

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
(speed first): kit dlxtp_1 is 9 sites, dlclkp_1 8.  Cells wider than about 20 sites are
fine since the DRC array wrapper puts a tap between cells when three cells between two
taps would exceed the tap distance (as a placer does); the widest here, dlclkp_4, is
22.08 um on urow333.

## Delay targets (tt 25 C 1.8 V, 10 fF, extracted C netlist)

One figure per family, the worse of the two output edges, each cell within 5 %:

| family | target | cell | urow272 worse edge | urow333 worse edge |
|---|---|---|---|---|
| latches, D->Q | 205 ps | dlxtp_1 | 207.6 (D fall, +1.3 %) | 198.5 (-3.2 %) |
| | | dlxtn_1 | 212.7 (+3.8 %) | 207.4 (+1.2 %) |
| | | dlxbp_1 | 213.9 (+4.3 %) | 204.7 (-0.1 %) |
| | | dlrtp_1 | 212.9 (D fall, +3.9 %) | 204.9 (D fall, -0.0 %) |
| clock gates, CLK->GCLK (10 fF; dlclkp_4 40 fF) | dlclkp_1's 99.4 ps | dlclkp_1 | 99.4 (rise) | 85.7 (rise) |
| | | sdlclkp_1 | 99.7 (rise, +0.3 %; CLK rerouted for SCE access, docs/block.md) | 86.1 (rise) |
| | | dlclkp_4, 40 fF | 98.1 (rise, -1.3 %) | 84.5 (rise) |

Against the mission's 3.33-row speed targets: all four latches meet D->Q <= 210 ps on
urow333 (worst 207.4 ps, dlxtn_1); dlclkp_1 and sdlclkp_1 meet CLK->GCLK <= 90 ps (85.7 /
86.1 ps); dlclkp_4 meets <= 123 ps at 40 fF (84.5 ps).  dlrtp_1 RESET_B->Q fall:
109.0 ps (urow272) / 99.8 ps (urow333), kit hs 110.6 ps on the same bench (`char/latch/bench.py`).

Clock-gate GATE setup (tt, 10 fF; dlclkp_4 40 fF), rise / fall, ps, on the Liberty's
criterion (GCLK right and its CLK->GCLK delay pushed out by at most 10 %; `char/latch/bench.py`,
the kit's hs cells on the same bench):

| cell | urow272 | urow333 | kit hs, same bench |
|---|---|---|---|
| dlclkp_1 | 154.9 / 166.4 | 146.3 / 168.7 | 97.1 / 86.6 |
| dlclkp_4 | 192.4 / 209.3 | 183.3 / 212.7 | 100.6 / 70.9 |
| sdlclkp_1 | 176.9 / 179.1 | 164.8 / 182.1 | 104.9 / 137.2 |

The setup-fall figure (GATE falling, disabling) is the long one on every clock gate: X
rises through C2's series P and M must be low before CLK rises or GCLK glitches above
10 % VDD.  dlclkp_4 paid 25 ps of it for the x4 NAND on M.

## Benches (`char/latch/bench.py`, extracted netlist, tt and ss)

Criteria (also in the script's docstring): RESET_B held high except for t_rb_q_fall
(RESET_B fall -> Q fall with Q = 1 held), SCE held low; 50 ps 0-100 % ramps, delays
50 %-50 %.  Latch setup: D changes s before the
closing clock edge, pass = Q holds the new value 2.8 ns later (>0.9/<0.1 VDD); hold: D
changes h after the edge, pass = Q keeps the old value and never moves more than 10 % VDD
from it.  Latch setup also needs the D->Q delay pushed out by at most 10 % over the open
latch's.  Clock gate setup/hold of GATE against CLK rise: pass = a full GCLK pulse (>0.9 VDD
0.1 ns before CLK falls, and from 0.35 ns after the edge on, for hold; for setup also a
CLK->GCLK delay at most 10 % above the enabled gate's) or none at all (<0.1 VDD for the
whole high phase).  These are the Liberty's criteria (src/urowlift/char_seq.py: DEGRADE
10 %, NEAR 10 % VDD): one criterion per constraint.  Both by bisection, 14 halvings of a 1.3 ns interval (0.08 ps), inside
one ngspice session.  Glitch test: CLK high 1 ns; GATE toggles at 21 offsets 0..1 ns after
CLK rise (50 ps = 5 % steps), both directions; enabling: GCLK must stay < 0.1 VDD;
disabling: GCLK must stay > 0.9 VDD from its first 0.9 VDD crossing until CLK falls.

| cell | lib | corner | load | figure | ours (ps) | kit hs tt, same bench (ps) |
|---|---|---|---|---|---|---|
| dlxtp_1 | urow272 | tt | 10 fF | t_ck_q_rise | 135.0 | 227.8 |
| dlxtp_1 | urow272 | tt | 10 fF | t_ck_q_fall | 219.9 | 203.6 |
| dlxtp_1 | urow272 | tt | 10 fF | t_d_q_rise | 144.9 | 258.3 |
| dlxtp_1 | urow272 | tt | 10 fF | t_d_q_fall | 207.6 | 193.1 |
| dlxtp_1 | urow272 | tt | 10 fF | setup_rise | 106.8 | 124.9 |
| dlxtp_1 | urow272 | tt | 10 fF | setup_fall | 154.6 | 29.9 |
| dlxtp_1 | urow272 | tt | 10 fF | hold_rise | -96.8 | -118.9 |
| dlxtp_1 | urow272 | tt | 10 fF | hold_fall | -145.0 | -24.3 |
| dlxtp_1 | urow272 | ss | 10 fF | t_ck_q_rise | 210.3 | - |
| dlxtp_1 | urow272 | ss | 10 fF | t_ck_q_fall | 331.6 | - |
| dlxtp_1 | urow272 | ss | 10 fF | t_d_q_rise | 229.3 | - |
| dlxtp_1 | urow272 | ss | 10 fF | t_d_q_fall | 307.0 | - |
| dlxtp_1 | urow272 | ss | 10 fF | setup_rise | 177.6 | - |
| dlxtp_1 | urow272 | ss | 10 fF | setup_fall | 234.0 | - |
| dlxtp_1 | urow272 | ss | 10 fF | hold_rise | -150.0 | - |
| dlxtp_1 | urow272 | ss | 10 fF | hold_fall | -187.9 | - |
| dlxtn_1 | urow272 | tt | 10 fF | t_ck_q_rise | 194.2 | 275.2 |
| dlxtn_1 | urow272 | tt | 10 fF | t_ck_q_fall | 183.6 | 208.0 |
| dlxtn_1 | urow272 | tt | 10 fF | t_d_q_rise | 152.7 | 237.7 |
| dlxtn_1 | urow272 | tt | 10 fF | t_d_q_fall | 212.7 | 194.6 |
| dlxtn_1 | urow272 | tt | 10 fF | setup_rise | 87.6 | 87.8 |
| dlxtn_1 | urow272 | tt | 10 fF | setup_fall | 193.4 | 89.3 |
| dlxtn_1 | urow272 | tt | 10 fF | hold_rise | -68.4 | -81.7 |
| dlxtn_1 | urow272 | tt | 10 fF | hold_fall | -189.0 | -83.8 |
| dlxtn_1 | urow272 | ss | 10 fF | t_ck_q_rise | 295.3 | - |
| dlxtn_1 | urow272 | ss | 10 fF | t_ck_q_fall | 276.7 | - |
| dlxtn_1 | urow272 | ss | 10 fF | t_d_q_rise | 241.2 | - |
| dlxtn_1 | urow272 | ss | 10 fF | t_d_q_fall | 314.3 | - |
| dlxtn_1 | urow272 | ss | 10 fF | setup_rise | 150.8 | - |
| dlxtn_1 | urow272 | ss | 10 fF | setup_fall | 273.1 | - |
| dlxtn_1 | urow272 | ss | 10 fF | hold_rise | -102.1 | - |
| dlxtn_1 | urow272 | ss | 10 fF | hold_fall | -251.2 | - |
| dlxbp_1 | urow272 | tt | 10 fF | t_ck_q_rise | 142.8 | 220.6 |
| dlxbp_1 | urow272 | tt | 10 fF | t_ck_q_fall | 226.3 | 218.3 |
| dlxbp_1 | urow272 | tt | 10 fF | t_d_q_rise | 152.6 | 244.5 |
| dlxbp_1 | urow272 | tt | 10 fF | t_d_q_fall | 213.9 | 204.0 |
| dlxbp_1 | urow272 | tt | 10 fF | setup_rise | 110.8 | 106.6 |
| dlxbp_1 | urow272 | tt | 10 fF | setup_fall | 159.7 | 31.1 |
| dlxbp_1 | urow272 | tt | 10 fF | hold_rise | -98.7 | -100.2 |
| dlxbp_1 | urow272 | tt | 10 fF | hold_fall | -146.8 | -24.9 |
| dlxbp_1 | urow272 | ss | 10 fF | t_ck_q_rise | 220.9 | - |
| dlxbp_1 | urow272 | ss | 10 fF | t_ck_q_fall | 340.8 | - |
| dlxbp_1 | urow272 | ss | 10 fF | t_d_q_rise | 239.9 | - |
| dlxbp_1 | urow272 | ss | 10 fF | t_d_q_fall | 316.2 | - |
| dlxbp_1 | urow272 | ss | 10 fF | setup_rise | 184.0 | - |
| dlxbp_1 | urow272 | ss | 10 fF | setup_fall | 241.2 | - |
| dlxbp_1 | urow272 | ss | 10 fF | hold_rise | -151.5 | - |
| dlxbp_1 | urow272 | ss | 10 fF | hold_fall | -189.8 | - |
| dlclkp_1 | urow272 | tt | 10 fF | t_clk_gclk_rise | 99.4 | 110.5 |
| dlclkp_1 | urow272 | tt | 10 fF | t_clk_gclk_fall | 84.0 | 99.5 |
| dlclkp_1 | urow272 | tt | 10 fF | setup_rise | 154.9 | 97.1 |
| dlclkp_1 | urow272 | tt | 10 fF | setup_fall | 166.4 | 86.6 |
| dlclkp_1 | urow272 | tt | 10 fF | hold_rise | -62.7 | -39.5 |
| dlclkp_1 | urow272 | tt | 10 fF | hold_fall | -166.2 | -67.0 |
| dlclkp_1 | urow272 | tt | 10 fF | glitch (21 offsets x 2) | max GCLK when enabling 0.1 % VDD, min GCLK when disabling 90.1 % VDD, failures 0 | PASS |
| dlclkp_1 | urow272 | ss | 10 fF | t_clk_gclk_rise | 150.7 | - |
| dlclkp_1 | urow272 | ss | 10 fF | t_clk_gclk_fall | 121.7 | - |
| dlclkp_1 | urow272 | ss | 10 fF | setup_rise | 251.7 | - |
| dlclkp_1 | urow272 | ss | 10 fF | setup_fall | 233.7 | - |
| dlclkp_1 | urow272 | ss | 10 fF | hold_rise | -112.7 | - |
| dlclkp_1 | urow272 | ss | 10 fF | hold_fall | -227.8 | - |
| dlclkp_1 | urow272 | ss | 10 fF | glitch (21 offsets x 2) | max GCLK when enabling 0.2 % VDD, min GCLK when disabling 90.7 % VDD, failures 0 | PASS |
| dlclkp_4 | urow272 | tt | 40 fF | t_clk_gclk_rise | 98.1 | 151.5 |
| dlclkp_4 | urow272 | tt | 40 fF | t_clk_gclk_fall | 82.9 | 141.8 |
| dlclkp_4 | urow272 | tt | 40 fF | setup_rise | 192.4 | 100.6 |
| dlclkp_4 | urow272 | tt | 40 fF | setup_fall | 209.3 | 70.9 |
| dlclkp_4 | urow272 | tt | 40 fF | hold_rise | -78.7 | -39.6 |
| dlclkp_4 | urow272 | tt | 40 fF | hold_fall | -208.7 | -69.9 |
| dlclkp_4 | urow272 | tt | 40 fF | glitch (21 offsets x 2) | max GCLK when enabling 0.1 % VDD, min GCLK when disabling 90.5 % VDD, failures 0 | PASS |
| dlclkp_4 | urow272 | ss | 40 fF | t_clk_gclk_rise | 148.2 | - |
| dlclkp_4 | urow272 | ss | 40 fF | t_clk_gclk_fall | 120.2 | - |
| dlclkp_4 | urow272 | ss | 40 fF | setup_rise | 310.8 | - |
| dlclkp_4 | urow272 | ss | 40 fF | setup_fall | 294.2 | - |
| dlclkp_4 | urow272 | ss | 40 fF | hold_rise | -139.9 | - |
| dlclkp_4 | urow272 | ss | 40 fF | hold_fall | -286.7 | - |
| dlclkp_4 | urow272 | ss | 40 fF | glitch (21 offsets x 2) | max GCLK when enabling 0.2 % VDD, min GCLK when disabling 90.2 % VDD, failures 0 | PASS |
| sdlclkp_1 | urow272 | tt | 10 fF | t_clk_gclk_rise | 99.2 | 111.2 |
| sdlclkp_1 | urow272 | tt | 10 fF | t_clk_gclk_fall | 84.0 | 99.6 |
| sdlclkp_1 | urow272 | tt | 10 fF | setup_rise | 176.9 | 104.9 |
| sdlclkp_1 | urow272 | tt | 10 fF | setup_fall | 179.1 | 137.2 |
| sdlclkp_1 | urow272 | tt | 10 fF | hold_rise | -74.8 | -47.6 |
| sdlclkp_1 | urow272 | tt | 10 fF | hold_fall | -178.9 | -136.7 |
| sdlclkp_1 | urow272 | tt | 10 fF | glitch (21 offsets x 2) | max GCLK when enabling 0.1 % VDD, min GCLK when disabling 90.2 % VDD, failures 0 | PASS |
| sdlclkp_1 | urow272 | ss | 10 fF | t_clk_gclk_rise | 150.2 | - |
| sdlclkp_1 | urow272 | ss | 10 fF | t_clk_gclk_fall | 121.8 | - |
| sdlclkp_1 | urow272 | ss | 10 fF | setup_rise | 284.8 | - |
| sdlclkp_1 | urow272 | ss | 10 fF | setup_fall | 250.5 | - |
| sdlclkp_1 | urow272 | ss | 10 fF | hold_rise | -131.4 | - |
| sdlclkp_1 | urow272 | ss | 10 fF | hold_fall | -246.0 | - |
| sdlclkp_1 | urow272 | ss | 10 fF | glitch (21 offsets x 2) | max GCLK when enabling 0.2 % VDD, min GCLK when disabling 90.8 % VDD, failures 0 | PASS |
| dlrtp_1 | urow272 | tt | 10 fF | t_ck_q_rise | 195.7 | 229.8 |
| dlrtp_1 | urow272 | tt | 10 fF | t_ck_q_fall | 225.3 | 216.1 |
| dlrtp_1 | urow272 | tt | 10 fF | t_d_q_rise | 205.3 | 252.5 |
| dlrtp_1 | urow272 | tt | 10 fF | t_d_q_fall | 212.9 | 197.7 |
| dlrtp_1 | urow272 | tt | 10 fF | t_rb_q_fall | 109.0 | 110.6 |
| dlrtp_1 | urow272 | tt | 10 fF | setup_rise | 141.6 | 106.5 |
| dlrtp_1 | urow272 | tt | 10 fF | setup_fall | 151.3 | 31.0 |
| dlrtp_1 | urow272 | tt | 10 fF | hold_rise | -118.0 | -101.0 |
| dlrtp_1 | urow272 | tt | 10 fF | hold_fall | -126.3 | -24.2 |
| dlrtp_1 | urow272 | ss | 10 fF | t_ck_q_rise | 291.7 | - |
| dlrtp_1 | urow272 | ss | 10 fF | t_ck_q_fall | 339.7 | - |
| dlrtp_1 | urow272 | ss | 10 fF | t_d_q_rise | 310.1 | - |
| dlrtp_1 | urow272 | ss | 10 fF | t_d_q_fall | 315.2 | - |
| dlrtp_1 | urow272 | ss | 10 fF | t_rb_q_fall | 158.8 | - |
| dlrtp_1 | urow272 | ss | 10 fF | setup_rise | 227.4 | - |
| dlrtp_1 | urow272 | ss | 10 fF | setup_fall | 226.0 | - |
| dlrtp_1 | urow272 | ss | 10 fF | hold_rise | -167.1 | - |
| dlrtp_1 | urow272 | ss | 10 fF | hold_fall | -170.8 | - |
| dlxtp_1 | urow333 | tt | 10 fF | t_ck_q_rise | 115.7 | 227.8 |
| dlxtp_1 | urow333 | tt | 10 fF | t_ck_q_fall | 205.3 | 203.6 |
| dlxtp_1 | urow333 | tt | 10 fF | t_d_q_rise | 124.1 | 258.3 |
| dlxtp_1 | urow333 | tt | 10 fF | t_d_q_fall | 198.5 | 193.1 |
| dlxtp_1 | urow333 | tt | 10 fF | setup_rise | 89.6 | 124.9 |
| dlxtp_1 | urow333 | tt | 10 fF | setup_fall | 151.5 | 29.9 |
| dlxtp_1 | urow333 | tt | 10 fF | hold_rise | -81.9 | -118.9 |
| dlxtp_1 | urow333 | tt | 10 fF | hold_fall | -146.6 | -24.3 |
| dlxtp_1 | urow333 | ss | 10 fF | t_ck_q_rise | 172.4 | - |
| dlxtp_1 | urow333 | ss | 10 fF | t_ck_q_fall | 301.5 | - |
| dlxtp_1 | urow333 | ss | 10 fF | t_d_q_rise | 187.5 | - |
| dlxtp_1 | urow333 | ss | 10 fF | t_d_q_fall | 286.6 | - |
| dlxtp_1 | urow333 | ss | 10 fF | setup_rise | 141.1 | - |
| dlxtp_1 | urow333 | ss | 10 fF | setup_fall | 221.8 | - |
| dlxtp_1 | urow333 | ss | 10 fF | hold_rise | -122.1 | - |
| dlxtp_1 | urow333 | ss | 10 fF | hold_fall | -191.8 | - |
| dlxtn_1 | urow333 | tt | 10 fF | t_ck_q_rise | 176.2 | 275.2 |
| dlxtn_1 | urow333 | tt | 10 fF | t_ck_q_fall | 175.2 | 208.0 |
| dlxtn_1 | urow333 | tt | 10 fF | t_d_q_rise | 134.3 | 237.7 |
| dlxtn_1 | urow333 | tt | 10 fF | t_d_q_fall | 207.4 | 194.6 |
| dlxtn_1 | urow333 | tt | 10 fF | setup_rise | 75.3 | 87.8 |
| dlxtn_1 | urow333 | tt | 10 fF | setup_fall | 194.4 | 89.3 |
| dlxtn_1 | urow333 | tt | 10 fF | hold_rise | -59.5 | -81.7 |
| dlxtn_1 | urow333 | tt | 10 fF | hold_fall | -191.9 | -83.8 |
| dlxtn_1 | urow333 | ss | 10 fF | t_ck_q_rise | 257.4 | - |
| dlxtn_1 | urow333 | ss | 10 fF | t_ck_q_fall | 259.4 | - |
| dlxtn_1 | urow333 | ss | 10 fF | t_d_q_rise | 203.2 | - |
| dlxtn_1 | urow333 | ss | 10 fF | t_d_q_fall | 300.0 | - |
| dlxtn_1 | urow333 | ss | 10 fF | setup_rise | 123.1 | - |
| dlxtn_1 | urow333 | ss | 10 fF | setup_fall | 270.6 | - |
| dlxtn_1 | urow333 | ss | 10 fF | hold_rise | -85.2 | - |
| dlxtn_1 | urow333 | ss | 10 fF | hold_fall | -257.1 | - |
| dlxbp_1 | urow333 | tt | 10 fF | t_ck_q_rise | 123.6 | 220.6 |
| dlxbp_1 | urow333 | tt | 10 fF | t_ck_q_fall | 211.5 | 218.3 |
| dlxbp_1 | urow333 | tt | 10 fF | t_d_q_rise | 131.9 | 244.5 |
| dlxbp_1 | urow333 | tt | 10 fF | t_d_q_fall | 204.7 | 204.0 |
| dlxbp_1 | urow333 | tt | 10 fF | setup_rise | 93.0 | 106.6 |
| dlxbp_1 | urow333 | tt | 10 fF | setup_fall | 156.5 | 31.1 |
| dlxbp_1 | urow333 | tt | 10 fF | hold_rise | -83.7 | -100.2 |
| dlxbp_1 | urow333 | tt | 10 fF | hold_fall | -149.3 | -24.9 |
| dlxbp_1 | urow333 | ss | 10 fF | t_ck_q_rise | 182.7 | - |
| dlxbp_1 | urow333 | ss | 10 fF | t_ck_q_fall | 310.0 | - |
| dlxbp_1 | urow333 | ss | 10 fF | t_d_q_rise | 197.7 | - |
| dlxbp_1 | urow333 | ss | 10 fF | t_d_q_fall | 295.2 | - |
| dlxbp_1 | urow333 | ss | 10 fF | setup_rise | 146.6 | - |
| dlxbp_1 | urow333 | ss | 10 fF | setup_fall | 228.7 | - |
| dlxbp_1 | urow333 | ss | 10 fF | hold_rise | -123.7 | - |
| dlxbp_1 | urow333 | ss | 10 fF | hold_fall | -193.2 | - |
| dlclkp_1 | urow333 | tt | 10 fF | t_clk_gclk_rise | 85.7 | 110.5 |
| dlclkp_1 | urow333 | tt | 10 fF | t_clk_gclk_fall | 75.8 | 99.5 |
| dlclkp_1 | urow333 | tt | 10 fF | setup_rise | 146.3 | 97.1 |
| dlclkp_1 | urow333 | tt | 10 fF | setup_fall | 168.7 | 86.6 |
| dlclkp_1 | urow333 | tt | 10 fF | hold_rise | -54.2 | -39.5 |
| dlclkp_1 | urow333 | tt | 10 fF | hold_fall | -168.6 | -67.0 |
| dlclkp_1 | urow333 | tt | 10 fF | glitch (21 offsets x 2) | max GCLK when enabling 0.1 % VDD, min GCLK when disabling 91.4 % VDD, failures 0 | PASS |
| dlclkp_1 | urow333 | ss | 10 fF | t_clk_gclk_rise | 124.9 | - |
| dlclkp_1 | urow333 | ss | 10 fF | t_clk_gclk_fall | 106.1 | - |
| dlclkp_1 | urow333 | ss | 10 fF | setup_rise | 226.3 | - |
| dlclkp_1 | urow333 | ss | 10 fF | setup_fall | 232.9 | - |
| dlclkp_1 | urow333 | ss | 10 fF | hold_rise | -91.4 | - |
| dlclkp_1 | urow333 | ss | 10 fF | hold_fall | -230.5 | - |
| dlclkp_1 | urow333 | ss | 10 fF | glitch (21 offsets x 2) | max GCLK when enabling 0.2 % VDD, min GCLK when disabling 90.9 % VDD, failures 0 | PASS |
| dlclkp_4 | urow333 | tt | 40 fF | t_clk_gclk_rise | 84.5 | 151.5 |
| dlclkp_4 | urow333 | tt | 40 fF | t_clk_gclk_fall | 74.6 | 141.8 |
| dlclkp_4 | urow333 | tt | 40 fF | setup_rise | 183.3 | 100.6 |
| dlclkp_4 | urow333 | tt | 40 fF | setup_fall | 212.7 | 70.9 |
| dlclkp_4 | urow333 | tt | 40 fF | hold_rise | -68.6 | -39.6 |
| dlclkp_4 | urow333 | tt | 40 fF | hold_fall | -212.4 | -69.9 |
| dlclkp_4 | urow333 | tt | 40 fF | glitch (21 offsets x 2) | max GCLK when enabling 0.1 % VDD, min GCLK when disabling 90.2 % VDD, failures 0 | PASS |
| dlclkp_4 | urow333 | ss | 40 fF | t_clk_gclk_rise | 122.8 | - |
| dlclkp_4 | urow333 | ss | 40 fF | t_clk_gclk_fall | 104.4 | - |
| dlclkp_4 | urow333 | ss | 40 fF | setup_rise | 282.3 | - |
| dlclkp_4 | urow333 | ss | 40 fF | setup_fall | 293.9 | - |
| dlclkp_4 | urow333 | ss | 40 fF | hold_rise | -114.7 | - |
| dlclkp_4 | urow333 | ss | 40 fF | hold_fall | -290.4 | - |
| dlclkp_4 | urow333 | ss | 40 fF | glitch (21 offsets x 2) | max GCLK when enabling 0.2 % VDD, min GCLK when disabling 90.2 % VDD, failures 0 | PASS |
| sdlclkp_1 | urow333 | tt | 10 fF | t_clk_gclk_rise | 85.6 | 111.2 |
| sdlclkp_1 | urow333 | tt | 10 fF | t_clk_gclk_fall | 75.8 | 99.6 |
| sdlclkp_1 | urow333 | tt | 10 fF | setup_rise | 164.8 | 104.9 |
| sdlclkp_1 | urow333 | tt | 10 fF | setup_fall | 182.1 | 137.2 |
| sdlclkp_1 | urow333 | tt | 10 fF | hold_rise | -63.4 | -47.6 |
| sdlclkp_1 | urow333 | tt | 10 fF | hold_fall | -181.9 | -136.7 |
| sdlclkp_1 | urow333 | tt | 10 fF | glitch (21 offsets x 2) | max GCLK when enabling 0.1 % VDD, min GCLK when disabling 91.5 % VDD, failures 0 | PASS |
| sdlclkp_1 | urow333 | ss | 10 fF | t_clk_gclk_rise | 124.7 | - |
| sdlclkp_1 | urow333 | ss | 10 fF | t_clk_gclk_fall | 106.2 | - |
| sdlclkp_1 | urow333 | ss | 10 fF | setup_rise | 254.1 | - |
| sdlclkp_1 | urow333 | ss | 10 fF | setup_fall | 252.0 | - |
| sdlclkp_1 | urow333 | ss | 10 fF | hold_rise | -105.5 | - |
| sdlclkp_1 | urow333 | ss | 10 fF | hold_fall | -250.0 | - |
| sdlclkp_1 | urow333 | ss | 10 fF | glitch (21 offsets x 2) | max GCLK when enabling 0.2 % VDD, min GCLK when disabling 91.0 % VDD, failures 0 | PASS |
| dlrtp_1 | urow333 | tt | 10 fF | t_ck_q_rise | 170.7 | 229.8 |
| dlrtp_1 | urow333 | tt | 10 fF | t_ck_q_fall | 211.6 | 216.1 |
| dlrtp_1 | urow333 | tt | 10 fF | t_d_q_rise | 178.9 | 252.5 |
| dlrtp_1 | urow333 | tt | 10 fF | t_d_q_fall | 204.9 | 197.7 |
| dlrtp_1 | urow333 | tt | 10 fF | t_rb_q_fall | 99.8 | 110.6 |
| dlrtp_1 | urow333 | tt | 10 fF | setup_rise | 117.9 | 106.5 |
| dlrtp_1 | urow333 | tt | 10 fF | setup_fall | 150.4 | 31.0 |
| dlrtp_1 | urow333 | tt | 10 fF | hold_rise | -100.1 | -101.0 |
| dlrtp_1 | urow333 | tt | 10 fF | hold_fall | -131.7 | -24.2 |
| dlrtp_1 | urow333 | ss | 10 fF | t_ck_q_rise | 245.9 | - |
| dlrtp_1 | urow333 | ss | 10 fF | t_ck_q_fall | 311.0 | - |
| dlrtp_1 | urow333 | ss | 10 fF | t_d_q_rise | 260.5 | - |
| dlrtp_1 | urow333 | ss | 10 fF | t_d_q_fall | 296.4 | - |
| dlrtp_1 | urow333 | ss | 10 fF | t_rb_q_fall | 140.0 | - |
| dlrtp_1 | urow333 | ss | 10 fF | setup_rise | 182.2 | - |
| dlrtp_1 | urow333 | ss | 10 fF | setup_fall | 217.8 | - |
| dlrtp_1 | urow333 | ss | 10 fF | hold_rise | -138.1 | - |
| dlrtp_1 | urow333 | ss | 10 fF | hold_fall | -173.2 | - |

\* the window starts at GCLK's first 0.9 VDD crossing, so the minimum is that point: GCLK
never drooped below it.  Kit figures: the kit's hs cell of the same name
(`sky130_fd_sc_hs__<cell>`, extracted by `urowlift.kitref` into build/kitref/hs/) run
through this same bench at tt with the same load and the same criteria (comparison only).

## Sign-off simulation (`src/urowlift/sim_seq.py`, `check_seq`)

Clocked vectors: every 2 ns step changes either the clock pin or the data pins, never
both; for each starting clock level and each data vector: clock, load data, flip clock,
walk all data vectors in Gray order starting from the loaded vector (so data toggles with
the latch open and closed, a clock gate's enable toggles with CLK high and low, and a held
value meets every single-input change: with the walk starting from 0, dlrtp_1 was reset
first and a D/RESET_B swap passed).  Transient with a 19 ps maximum step (20 ps made
ngspice-45 stop sdlclkp_1's 100 ns run with "timestep too small" exactly at tstop; the
other cells' delays moved by < 0.4 ps).  dlclkp_4 is loaded with 40 fF on both rows
(`LOADS` keyed by the short cell name).  Expected outputs come from the cell's Verilog model
run in iverilog on the same timed stimulus, sampled 50 ps before each step ends (x only
allowed before the latch is first opened, at most 3 steps).  Pass >0.9 / <0.1 VDD.

## Planted faults (`tests/test_latch.py`)

Each damages a copy of the .mag with Magic commands (labels erased and re-made so the two
pins exchange nets while the port order stays put):

| fault | caught by |
|---|---|
| CLK and GATE swapped on dlclkp_1 (pins at the same spots in the faster layout) | LVS (netgen: circuits do not match) and sim_seq (steps where GCLK differs) |
| D and GATE swapped on dlxtp_1 | LVS and sim_seq |
| D and GATE_N swapped on dlxtn_1 | LVS and sim_seq |
| CLK and SCE swapped on sdlclkp_1 (GATE/SCE are interchangeable) | LVS and sim_seq |
| D and RESET_B swapped on dlrtp_1 | LVS and sim_seq |

Also: a transparent-low model against the transparent-high netlist fails, a model that
does not hold fails, the stimulus has one event per step and covers D toggling in both
clock states; untouched copies (dlclkp_1, dlrtp_1, sdlclkp_1) pass LVS and simulation.

## Regenerate

    for c in dlxtp_1 dlxtn_1 dlxbp_1 dlrtp_1 dlclkp_1 dlclkp_4 sdlclkp_1; do flow/draw.sh urow272 $c; done
    make -k -j4 LIB=urow272 sch drc lvs sim lef xor; make -k -j4 LIB=urow333 sch drc lvs sim lef xor
    .venv/bin/python char/latch/bench.py dlxtp_1 dlxtn_1 dlxbp_1 dlclkp_1 dlclkp_4 sdlclkp_1 dlrtp_1 --out build/urow272/char/latch_bench.md
    .venv/bin/python char/latch/bench.py dlxtp_1 dlxtn_1 dlxbp_1 dlclkp_1 dlclkp_4 sdlclkp_1 dlrtp_1 --lib urow333 --out build/urow333/char/latch_bench.md
    .venv/bin/pytest -q tests/test_latch.py

## What remains

* GATE setup of the clock gates on the Liberty's criterion (urow333 tt: rise 146-183 ps,
  fall 169-213 ps) against the kit's hs cells on the same bench (rise 97-105 ps, fall
  71-137 ps): ours are slower to set up.  The setup-fall needs a wider C2 P stack or a
  stronger I1 pull-down; the setup-rise the enable latch's own D->M delay.  Both are rows
  of `make unmet` once the kit-reference bench measures them (rules/targets.yaml,
  vs-hs/gate-setup).
* Area: every cell is larger than the kit's (speed first); rows of `make unmet`
  (vs-hs/area).
* The bench and the Liberty (`make lib`, docs/characterization.md) now use the same
  criteria: a 10 % delay push-out for setup and a 10 % VDD glitch for hold.  The
  Liberty also characterises RESET_B recovery/removal and the pulse widths.
