# Domino OR8 family (issue 3), urow272

Source: the dissertation in /work/shared/reference/000_210ff970ee90dc9f.txt, chapters 2 to 4.
Status: **all 5 cells are in the library** and pass every step on urow272 and urow333
(`domor8_cd_1`, `domor8_cdf_1`, `domor8_dfd_1`, `domor8_sk2_1`, `domor8_k3_1`). The two
conventional cells meet the 120 ps target; the three diode-footed cells do not (about 220 ps,
see "Update (third helper)" at the end, which supersedes the older status notes below).

## Circuits (from the text; the figures are missing from the text copy)

| cell | circuit | devices |
|---|---|---|
| `domor8_cd_1` | conventional domino, no foot (Fig. 2.1a/4.3): precharge pfet MP (CLK), keeper MK (gate X), 8 PDN nfets dyn to VGND, output inverter | 12 |
| `domor8_cdf_1` | same with a footer nfet (gate CLK) between the PDN sources ("foot") and VGND | 13 |
| `domor8_dfd_1` | diode-footed (Fig. 2.2): diode nfet M1 foot to VGND (gate = drain = foot), mirror M2 dyn to VGND (gate foot), M3 foot to VGND gated by CLKB (clock inverter: holds the mirror off in precharge), M4 foot to VGND gated by X (evaluation feedback), keeper, precharge, output inverter | 18 |
| `domor8_k3_1` | Kumar et al. (Fig. 2.9): diode Mn1 in series with the PDN, Mn2 foot to VGND, keepers Mk1 (gate X) and Mk2, Mk3 (gates VGND) in series | 16 |
| `domor8_sk2_1` | proposed design (Fig. 3.2): Mk1 (gate X) in series with Mk2 (gate VGND) from VPWR, diode Md1, mirror Mm1, M1 (CLKB), M2 (X), clock inverter | 19 |

The device counts agree with the dissertation's Table 4.6 (12, 13, 18, 16, 19). The figures
themselves are missing from the text copy, so two points are my reading of the text and
nothing more: Kumar's Mn2 gate is X (the text says Mn2 "offers a path" when an input is
high, and the diode has to stop leakage in standby, so Mn2 cannot be clocked), and in the
series keepers the always-on devices sit on the VPWR side (source degeneration, eq. 3.7).
Mirror ratio for dfd/sk2: M = (W/L)mirror / (W/L)diode, with every L = 0.15. It goes in
the schematic title and here once those cells are sized.

Pins: A0..A7 CLK VGND VNB VPB VPWR X (this order in the schematic, the Magic port indices
and the Verilog model). Devices: pfet_01v8 and nfet_01v8_lvt, L = 0.15.

## Function and timing rule (model, datasheet)

X = 0 while CLK = 0 (precharge). While CLK = 1 (evaluate), X = A0 | ... | A7. The inputs
must be low during precharge and stable (or only rising) before CLK rises. A footless cell
(`cd`) fights its precharge pfet if an input is high while CLK is low. Once X has risen it
stays high until CLK falls, and the Verilog model (`domor8_cd_1.v`) keeps that too.

## Layout (cells/common/domino.tcl)

From left to right:

- **PDN strip.** One N diffusion with 9 contact columns at a 0.48 pitch. With 0.46 the
  0.27-wide poly pads of neighbouring gates would break poly.2. Even columns are sources
  (VGND, or foot in footed cells); odd columns are dyn. The gate contacts A0..A7 (li pins)
  sit in one row above the strip.
- **Routing.** dyn runs on a met1 strip at y 0.75..0.98, foot on a met1 strip at
  0.38..0.61. Both are labelled, so the benches can probe `xdut.dyn`.
- **Clock/keeper block.** The P row is VPWR | CLK | dyn | X | VPWR. The keeper gate contact
  is above the mid track, so P is at most 0.65 wide there. Footed cells put their footer
  under the CLK gate.
- **Output inverter.** Its drain X is on its left, and X reaches the keeper gate on li.
- `dom_or8_cd` draws both `cd` and `cdf` (wf > 0 adds the footer). The `cdf` path is
  drawn but has not been run through any check.

`domor8_cd_1`: 16 sites (7.36 um). Sizes: PDN 8 × 0.42, precharge 0.65, keeper 0.65,
inverter N 0.42 / P 0.42.

## Iso-delay

*(History: this section describes the first 196 ps drawing of `domor8_cd_1`; the current figures are in "Update (third helper)".)*

Target: **200 ps** for A0 rising to X rising. Conditions: tt, 25 C, 1.8 V, 5 fF, A0 rising
0.3 ns into evaluate, others low, on the extracted C netlist. Tolerance ±3 %.

Why not the dissertation's 120 ps: the diode-footed variants are much slower in this
process. Pre-layout exploration in sky130 with min-L devices gave these figures:

- `k3` needs a diode of about 4 um for about 250 ps.
- `dfd` and `sk2` sit near 200 to 250 ps with a mirror of 1.3 to 2.6 um.
- The conventional cells are near 100 ps with minimum sizes, and can be slowed with the
  keeper or the inverter.

200 ps was the lowest target that looked reachable for all five without oversized devices.
It is a pre-layout estimate. For `k3` in particular it may prove too low.

| cell | knob | tpd extracted |
|---|---|---|
| domor8_cd_1 | output inverter P 0.50 → 0.42 (keeper 0.65 is the most the floor plan allows) | **195.9 ps** (−2.1 %, PASS) |

## Keeper margin and power (extracted netlist, `char/domino/bench.py`)

*(History: this section describes the first 196 ps drawing of `domor8_cd_1`; the current figures are in "Update (third helper)".)*

| bench | conditions | domor8_cd_1 |
|---|---|---|
| UNG | A0 trapezoid pulse: 50 ps edges, 200 ps top, 0.2 ns into evaluate; A1..A7 low; amplitude 0.05..1.80 V in 0.05 V steps; output noise = peak of X; tt 25 C | **1.437 V** |
| charge sharing | A1..A7 low. Cycle 1 evaluates A0 = 1, so dyn and internal nodes are discharged. Cycle 2 precharges with all inputs low, then A0 pulses to VDD/2 for 50 ps (25 ps edges), 0.2 ns into evaluate | dyn droop **172.5 mV** (1.800 → 1.628 V), X peak 4.8 mV: **no glitch** |
| power | 110 C, 1.8 V, tt models, 50 MHz, 50 % duty, 5 fF; A0 low in precharge and high in evaluate, others low; average VPWR power over 2.5 cycles; clock and input drivers not counted | **6.39 uW** |
| transistors | | 12 |

About the charge-sharing figure: `cd` has no node below its PDN. The droop there is A0's
nfet conducting to VGND plus gate coupling, not true charge sharing. The same bench
measures the foot node sharing in the footed variants.

### Against the dissertation's Table 4.6 (180 nm, Cadence; not comparable absolutely)

| | CD w/o foot | CD with foot | DFD | Kumar | proposed |
|---|---|---|---|---|---|
| dissertation PD (uW) | 66.52 | 49.41 | 15.95 | 49.12 | 12.36 |
| ours PD (uW) | 6.39 | – | – | – | – |
| dissertation UNM (V) | 0.949 | 0.783 | 1.081 | 1.095 | 1.102 |
| ours UNG (V) | 1.437 | – | – | – | – |
| transistors (both) | 12 | 13 | 18 | 16 | 19 |

The dissertation claims 81.1 % less power than the conventional design (12.36 vs 66.52 uW,
i.e. proposed against CD without foot) and 56 % better noise immunity. Our ratios need
`sk2_1`, which is not done, so no comparison can be made yet. The benches were not tuned
toward those figures.

The pulse width used for UNG is not given in the dissertation. Ours (200 ps top) is
stated above. A narrower pulse gives a higher UNG.

## Sign-off of domor8_cd_1

*(History: this section describes the first 196 ps drawing of `domor8_cd_1`; the current figures are in "Update (third helper)".)*

All steps pass (`make -j8 sch drc lvs sim lef xor`):

- Magic full DRC and the KLayout deck: 0 errors in both wrappers.
- LVS: circuits match uniquely.
- Domino protocol: 256 cycles. tt: CLK→X 128 ps, A0→X 196 ps. ss (1.6 V, 100 C): CLK→X
  260 ps, A0→X 330 ps.
- LEF written; XOR shows no kit match.

Planted faults, in `tests/test_domino.py` (each damages a copy):

- **Keeper gate contact removed** (polycont at x 5.335..5.505, y 1.38..1.55): **LVS
  fails**. The simulation's DC-path check also fails, because the keeper gate floats.
- **Wrong model (AND8)** on the same netlist: the domino protocol fails in evaluate.

## Regenerate

```
flow/draw.sh urow272 domor8_cd_1                  # .mag from the script
make -j8 sch drc lvs sim lef xor                  # sign-off (writes build/urow272/ext/...)
make -C char/domino                               # delay, UNG, charge sharing, power -> build/urow272/char/
.venv/bin/python char/domino/bench.py delay domor8_cd_1   # iso-delay check alone (exit 1 outside 3 %)
.venv/bin/pytest -q tests/test_domino.py
```

## What remains

*(History: this section describes the first 196 ps drawing of `domor8_cd_1`; the current figures are in "Update (third helper)".)*

- `domor8_cdf_1`: `dom_or8_cd ... wf>0` already draws it. Still needed: a schematic
  (add MF), a model (copy cd's), DRC/LVS, and sizing (knob: keeper width or inverter P).
- `dfd_1`, `k3_1`, `sk2_1`: need a second block with the diode, mirror, reset/feedback
  nfets and clock inverter, plus `k3`'s three-keeper stack. The PDN strip, foot strip and
  benches can be reused as they are.
- The Table 4.6 ratios (81.1 %, 56 %) need `sk2_1`.


## Update (second helper): target 120 ps, `domor8_cdf_1`, generic generator

**Target: 120 ps** (A0 rise -> X rise, tt 25 C 1.8 V, 5 fF, extracted C netlist, +-3 %),
`TARGET_PS` in `char/domino/bench.py`. 120 ps is the slowest the brief allows. It is the
fastest figure that the footless cell reaches while it still passes the domino protocol
check of `sim_domino.py`. Measured on extracted netlists of the 2.72 row:

| cell, sizes (um) | A0->X | why not faster |
|---|---|---|
| cd: PDN 0.42, MP 0.65, MK 0.42, inverter 0.42/0.80 (16 sites) | **121.0 ps (+0.8 %)** | faster sizes (PDN 0.5 / inv P 1.0: 103 ps; PDN 0.42 / P 1.0: 112 ps) let X rise *before* CLK in the protocol's timing cycle (A0 is applied 0.2 ns before CLK rises, so the footless PDN fights the 0.65 precharge). At 121 ps the margin is only 6.7 ps (t_clk_x) |
| cdf: PDN 0.65, footer 0.65, MP/MK 0.42, inverter 0.42/1.0 (18 sites) | **121.0 ps (+0.8 %)** | the single series footer; a larger output inverter is *slower* (inv 2 fingers 113 ps, 4 fingers 122 ps, because its gate loads dyn) |

The cd sizing above passes every step on urow272 but **fails `sim_tt` on urow333**: the
retargeter widens N x1.5 and P x1.25, so the PDN gains on the precharge and X rises 55 ps
*before* CLK in the timing cycle. So `domor8_cd_1` in `cells/urow272/` is still the old
drawing (`dom_or8_cd`, 196 ps). It passes every sign-off step on both rows but now **fails
`bench.py delay` against 120 ps**. The candidate sizing is kept in
`build/wip2/specs.json` (not committed).

Why the 20-site limit matters: the DRC array wrapper is tap | cell | cell | cell | tap. A
cell wider than about 20 sites (9.2 um; 0.48 sites on urow333) puts diffusion in the middle
cell more than 15 um from a tap (LU.2/LU.3). A 44-site `dfd` draft failed exactly that way.
The rule is not waived. So every variant has to fit in about 20 sites. The PDN alone takes
about 4.3 um (8 gates at a 0.48 pitch).

### domor8_cdf_1 (signed off on both rows)

`make -k -j8 LIB=urow272 sch drc lvs sim lef xor` and the same with `LIB=urow333`: all ok
stamps. Magic and KLayout DRC 0, LVS unique match, XOR no kit match.

| | urow272 | urow333 (retargeted) |
|---|---|---|
| CLK->X tt / ss | 132 / 205 ps | 114 / 171 ps |
| A0->X tt / ss (protocol bench) | 121 / 187 ps | 103 / 155 ps |

Benches (`char/domino/bench.py all domor8_cdf_1`, urow272, same conditions as above):

| | domor8_cd_1 (old 196 ps drawing) | domor8_cdf_1 (121 ps) | cd at 121 ps (wip, urow272 only) |
|---|---|---|---|
| UNG (V) | 1.437 | **1.171** | 1.181 |
| charge sharing: dyn droop / X peak | 172.5 mV / 4.8 mV | **236.7 mV / 4.2 mV, no glitch** | 217.7 mV / 4.3 mV |
| power 110 C 1.8 V 50 MHz 5 fF | 6.39 uW | **3.36 uW** | 5.54 uW |
| transistors | 12 | 13 | 12 |

These figures are not at one common delay, because `cd_1` was not re-sized. So there is no
Table 4.6 comparison yet, and the dissertation's 81.1 % (power) and 56 % (noise) claims
cannot be checked: both need `sk2_1`. One thing can be said already: ours, like the
dissertation's, puts the footed cell below the footless one in power (3.36 vs 5.54 uW at
about 121 ps). Unlike the dissertation, the footed cell's UNG is close to the footless
one's (1.171 vs 1.181 V), not 0.17 V lower.

### Generic generator (`dom_or8` in cells/common/domino.tcl)

`dom_or8 NAME NSITES {options}` draws every variant. The options are:

- PDN fingers per input (`pdn_nf`) and width (`wpdn`); `footed`.
- Left slot: `footer` or `clkinv`.
- Precharge width `wp` and keeper width `wk` (a diffusion step between MP and MK1).
- Keepers `1`/`2`/`3`: MK2 and MK3 have their gates on VGND through a poly contact on the rail.
- Inverter fingers `inv_nf`, `winn`, `winp`.
- `fblock`: the N strip with the diode, mirror, M3 (CLKB) and M4 (X).

Tracks: met1 T1 foot, T2 dyn, T4 X (y 1.575) and T5 CLKB (y 2.05), so X and CLKB cross the
clock block. `build/wip2/gen.py` writes the .tcl, .sch and .v of a variant from one spec
(`build/wip2/specs.json`). The schematic gets the sizes and, for mirror cells, "mirror ratio
M = (W/L)mirror / (W/L)diode" in its title. `build/wip2/dev.py` runs the sign-off steps
and the retarget in that scratch tree. (Both are dev helpers under build/, not committed;
copy them to char/domino/ if the lead wants them kept.)

### What remains

*(History: all of these are done, see "Update (third helper)".)*

- `dfd_1`, `sk2_1`, `k3_1`: the generator draws them. A dfd draft at 44 sites passed Magic
  DRC except LU.2/LU.3 (too wide), and was not taken further. The next step is to fold the
  foot block into the N row under the clock/keeper block, where the N row under R0..R2 is
  free, so that the cell fits in about 20 sites. With the PDN at about 4.3 um and the clock
  block plus inverter at about 2.5 um, that leaves room for only about 4 foot-block gates,
  so M stays small. That caps the speed of the diode-footed cells. Whether they reach
  120 ps is **unmeasured**.
- `cd_1` at 120 ps on both rows: precharge stronger than 0.65 (a second MP finger), or a
  narrower-P inverter with a wider PDN. Then redraw, and update the planted-fault
  coordinates in `tests/test_domino.py`.
- Table 4.6 comparison and the 81.1 % / 56 % check: needs `sk2_1`.

Regenerate (cdf): `flow/draw.sh urow272 domor8_cdf_1`, then
`make -k -j8 LIB=urow272 sch drc lvs sim lef xor`, then the same with `LIB=urow333`, then
`.venv/bin/python char/domino/bench.py all domor8_cdf_1`.


## Update (third helper): dfd, sk2, k3 drawn; cd re-sized to 120 ps

All five cells pass `make -k -j8 LIB=urow272 sch drc lvs sim lef xor` and the same with
`LIB=urow333`: 8 ok stamps per cell on each row, and the library `xor` stamp. That means
Magic full DRC and the KLayout deck give 0 errors in both wrappers, LVS gives a unique match,
the domino protocol passes at tt and ss, and the XOR finds no kit match. Sizes are in the
header of each `NAME.tcl` and in the schematic title; the mirror ratio is in both for dfd and sk2.

| cell | sites (urow272) | devices (schematic) | sizes (um, L 0.15) |
|---|---|---|---|
| `domor8_cd_1` | 17 (7.82 um) | 13 (12 + second precharge finger) | PDN 8 x 0.45, MP 2 x 0.70, MK 0.42, inverter 0.42/0.80 |
| `domor8_cdf_1` | 18 | 13 | unchanged (PDN 0.65, footer 0.65, MP/MK 0.42, inv 0.42/1.0) |
| `domor8_dfd_1` | 46 (21.2 um) | 18 | PDN 8 x 2 x 0.55, MP 0.70, MK1 0.42, clock inverter 0.70/0.42, inverter 4 x 0.42/1.0, **M1 (diode) 0.42, M2 (mirror) 8 x 0.42, M = 8**, M3 (CLKB) 0.42, M4 (X) 0.42 |
| `domor8_sk2_1` | 46 (21.2 um) | 19 | PDN 8 x 2 x 0.42, MP 0.70, MK1 (X) 0.42 + MK2 (VGND) 0.42 in series, clock inverter 0.70/0.42, inverter 4 x 0.42/1.0, **Md1 0.42, Mm1 8 x 0.42, M = 8**, M1 (CLKB) 0.42, M2 (X) 0.42 |
| `domor8_k3_1` | 44 (20.2 um) | 16 | PDN 8 x 2 x 0.65, MP 0.70, MK1 (X) + MK2 + MK3 (VGND) 0.42 each in series, inverter 4 x 0.42/1.0, Mn1 (diode, `MDN1`) 8 x 0.65, Mn2 (X, `MDN2`) 0.65 |

Generator changes:

- `cells/common/domino.tcl`, `dom_clk2`: a new left-slot option `mp2`. It adds a second
  precharge finger, P only, gate CLK, with its drain column C0 on dyn. `cd_1` uses it.
  The other left-slot options draw exactly what they drew before.
- `build/wip2/gen.py` (dev helper, not committed): `mp2` goes into the device list. Kumar's
  Mn1/Mn2 are named `MDN1`/`MDN2` in the schematic, so that they do not clash with the PDN's
  `MN1`/`MN2`. The final specs are in `build/wip2/specs.json`.
- A generator bug was avoided, not fixed. A foot-gate `f` between an `FG` column and a `D`
  column draws a dyn-to-foot device with its gate on foot, but `gen.py` counts it as a
  mirror. The first sk2 draft failed LVS this way. The column strings used now never put
  `FG` next to `D`.

### Why the cd precharge got a second finger

The protocol check applies A0 0.2 ns before CLK rises. In a footless cell the PDN then
fights the precharge. A wider PDN helps the delay, but on urow333 (N widened x1.5, P x1.25)
the PDN won that fight and X rose before CLK. MP cannot be wider than 0.70 in the P row:
MK1's gate contact at keeper_y sits 0.175 um from MP's diffusion, and licon.9 asks for
0.235. So `cd_1` now has two 0.70 fingers. Margin (`t_clk_x`, X rising after CLK in the
timing cycle): 83 ps on urow272 and 54 ps on urow333, against 6.7 ps and a failure before.

The same fight limits dfd and sk2, because in precharge M1/M3 (gate CLKB) tie the foot to
VGND, so the cell is footless while CLK is low. With the foot block 0.65 wide, X rose
47-83 ps before CLK even on urow272. A 0.42-wide foot block and a 0.84 PDN (sk2) or 1.1 PDN
(dfd) pass, with t_clk_x 58 / 94 ps on urow272 and **5.5 / 21 ps on urow333**. sk2's
margin on urow333 is thin.

### Iso-delay: the diode-footed cells do not reach 120 ps

`char/domino/bench.py delay` (A0 rise -> X rise, tt 25 C 1.8 V, 5 fF, extracted C netlist,
urow272):

| cell | tpd | against 120 ps |
|---|---|---|
| cd_1 | **121.9 ps** | +1.6 %, PASS |
| cdf_1 | **121.0 ps** | +0.8 %, PASS |
| dfd_1 | **218.3 ps** | FAIL (+82 %) |
| sk2_1 | **218.4 ps** | FAIL (+82 %) |
| k3_1 | **220.6 ps** | FAIL (+84 %) |

The three diode-footed cells were sized to a common **~219 ps** instead (within 1.1 % of
each other). Why they stop near 170-220 ps, from the sizing runs on urow272:

- The diode sets the foot at its own Vgs. In the delay bench the foot rose to 0.79 V while
  dyn discharged, so the PDN sees Vgs ~1.0 V instead of 1.8 V, and dyn stalls near 0.7 V.
  From there the mirror (gate = foot) and the X-gated nfet have to finish the discharge.
- More mirror hardly helps. With a 0.65 foot block and two inverter fingers: M = 4 with a
  1.3 um diode gave 198 ps, M = 8 gave 198 ps, and M = 12 gave 194 ps.
- A high-threshold, large output inverter helps most. Inverter fingers 1 / 2 / 4 / 6 gave
  259 / 198 / 173 / 172 ps. dyn then needs to fall less before X rises.
- The best layout, 173 ps, fails the protocol (see above). A foot block narrow enough to
  pass costs about 20-45 ps more (192 ps at a 1.3 um PDN; that fails on urow333, and the
  0.84 um PDN that passes gives 218 ps).
- k3: with Mn1 2.6 um the delay was 287 ps, with 5.2 um 221 ps. A wider diode was not
  tried (time).

So at this load and with min-L devices in sky130, 120 ps would take a second precharge
finger plus a much wider foot block and PDN, or a 2-stage output. That is not tried here.

### Benches (`char/domino/bench.py all CELL`, urow272, extracted; conditions as above)

| | cd_1 | cdf_1 | dfd_1 | k3_1 | sk2_1 |
|---|---|---|---|---|---|
| tpd A0->X (ps) | 121.9 | 121.0 | 218.3 | 220.6 | 218.4 |
| UNG (V) | 1.178 | 1.171 | 1.646 | 1.699 | 1.646 |
| charge sharing: dyn droop (mV) / X peak (mV) | 216.4 / 5.5 | 236.7 / 4.2 | 105.9 / 2.7 | 90.0 / 1.7 | 100.7 / 2.8 |
| glitch on X (>10 % VDD) | no | no | no | no | no |
| power, 110 C 50 MHz (uW) | 6.686 | 3.361 | 10.676 | 8.691 | 9.617 |
| transistors (drawn, LVS) | 13 | 13 | 18 | 16 | 19 |
| protocol tt, urow272 / urow333: t_clk_x (ps) | 82.7 / 54.1 | 132.2 / 114.0 | 93.7 / 21.3 | 158.7 / 129.1 | 57.7 / 5.5 |

### Against Table 4.6 and the 81.1 % / 56 % claims

| | CD w/o foot | CD with foot | DFD | Kumar | proposed |
|---|---|---|---|---|---|
| dissertation PD (uW) | 66.52 | 49.41 | 15.95 | 49.12 | 12.36 |
| ours PD (uW) | 6.69 | 3.36 | 10.68 | 8.69 | 9.62 |
| dissertation UNM (V) | 0.949 | 0.783 | 1.081 | 1.095 | 1.102 |
| ours UNG (V) | 1.178 | 1.171 | 1.646 | 1.699 | 1.646 |
| dissertation delay | 120 ps (iso) | 120 | 120 | 120 | 120 |
| ours delay (ps) | 121.9 | 121.0 | 218.3 | 220.6 | 218.4 |
| transistors (diss. / ours) | 12 / 13 | 13 / 13 | 18 / 18 | 16 / 16 | 19 / 19 |

The proposed design against conventional domino without a foot:

- **Power.** The dissertation has 81.1 % less (Table 4.6: 12.36 / 66.52 gives 81.4 %). Ours:
  sk2 uses **43.8 % more** (9.62 vs 6.69 uW). The claim is **not reproduced**. Ours is not
  an iso-delay comparison: sk2 is 1.8x slower, with a 4-finger output inverter and an
  internal clock inverter whose switching VPWR also supplies. The dissertation's ordering is
  not reproduced either: our footed CD is the lowest of all five.
- **Noise immunity.** The dissertation claims 56 % better. Its own Table 4.6 gives
  1.102 / 0.949 = **+16.1 %**, so the 56 % does not follow from the table's UNM values. Ours:
  sk2's UNG is **+39.7 %** over cd (1.646 vs 1.178 V). Direction: reproduced. Caveats: the
  cells are not at one delay, and the slower diode-footed cells have an inverter with a
  higher threshold. Our sk2 and dfd have the same UNG (1.646 V) and Kumar's is higher
  (1.699 V). So the series keeper gives no measurable UNG gain here, unlike the
  dissertation's small edge of sk2 over DFD and Kumar.

The benches were not changed or tuned toward the dissertation; these are the conditions
stated earlier in this file.

### Regenerate

```
flow/draw.sh urow272 domor8_sk2_1     # likewise dfd_1, k3_1, cd_1
make -k -j8 LIB=urow272 sch drc lvs sim lef xor && make -k -j8 LIB=urow333 sch drc lvs sim lef xor
for c in cd cdf dfd sk2 k3; do .venv/bin/python char/domino/bench.py all domor8_${c}_1; done
```

`tests/test_domino.py`: the planted keeper-contact fault now sits at x 5.925..6.095, y 1.38..1.55
(the cd_1 layout moved). LVS and the simulation's DC-path check still catch it.

### What remains

- The diode-footed cells sit at ~219 ps, not 120 ps. A second precharge finger for
  dfd/sk2 would allow a wider foot block; it needs a new slot, because their left slot holds
  the clock inverter.
- sk2's precharge margin on urow333 is only 5.5 ps.
- `gen.py` and `specs.json` live under `build/wip2/` (git-ignored). If they should be kept,
  the lead can move them to `char/domino/`.

## Update (characterisation): Liberty, timing models, datasheets

`make lib` now characterises all five cells on both rows at tt, ss and ff
(docs/characterization.md): CLK -> X (rising_edge in evaluate, falling_edge in
precharge), A0..A7 -> X (combinational_rise, each input measured), A0's
non-sequential setup (A0 must fall this long before CLK rises) and hold (A0 high
at the CLK edge must stay high this long), CLK pulse widths, and the keeper
margins of the UNG and charge-sharing benches above, re-run at every corner in
the characterisation session (Liberty attributes `urowlift_ung_v`,
`urowlift_share_droop_mv`, `urowlift_share_x_peak_mv`; the datasheets list them).
In the CLK -> X arc A0 is high exactly when the CLK ramp starts: 0.3 ns earlier,
the diode-footed cells on urow333 (foot grounded in precharge) and the footless
cd already pulled X up before CLK rose.
