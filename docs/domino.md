# Domino family: OR8 (issue 3) and AND-OR (issue 12)

Source: the dissertation in /work/shared/reference/000_210ff970ee90dc9f.txt, chapters 2 to 4
(its figures are missing from the text copy). Seven cells, all signed off on urow272 and
urow333 (Magic full DRC and the KLayout deck in both wrappers, LVS, the domino protocol at
tt and ss, LEF, kit XOR): five drive-1 OR8 variants sized to **one iso-delay, 135 ps**, one
fast OR8 drive, `domor8_cdf_2`, sized for the mission's 60 ps at 10 fF, and the AND-OR
domino `doma2222o_2` (X = A1.A2 + B1.B2 + C1.C2 + D1.D2, footed, sized for speed like
cdf_2). `domor8_dfd_1` was resized (issue 11 item 2) so that it evaluates over the
characteriser's whole slew/load range at every corner: see "Slow input edges" below.

## Circuits

Pins A0..A7 CLK VGND VNB VPB VPWR X (schematic, Magic port and Verilog order).
pfet_01v8 and nfet_01v8_lvt, L = 0.15 everywhere. X = 0 while CLK = 0 (precharge), X =
A0|..|A7 while CLK = 1; inputs low in precharge and stable (or only rising) before CLK rises.

| cell | circuit | devices: circuit / drawn |
|---|---|---|
| `domor8_cd_1` | conventional, no foot (Fig. 2.1a/4.3): precharge MP (CLK), keeper MK1 (X), 8 PDN nfets dyn to VGND, output inverter | 12 / 13 |
| `domor8_cdf_1`, `_2` | the same with a footer MF (CLK) under the PDN (Fig. 2.1b/4.1) | 13 / 13 |
| `domor8_dfd_1` | diode-footed (Fig. 2.2): diode M1 (foot, gate = drain), mirror M2 dyn to VGND (gate foot), M3 foot to VGND (CLKB), M4 foot to VGND (X), clock inverter, keeper | 18 / 20 |
| `domor8_k3_1` | Kumar et al. (Fig. 2.9): diode Mn1 (`MDN1`) under the PDN, Mn2 (`MDN2`, gate X) foot to VGND, keepers MK1 (X), MK2, MK3 (VGND) in series | 16 / 16 |
| `domor8_sk2_1` | proposed (Fig. 3.2): like dfd with series keepers MK1 (X) + MK2 (VGND); Md1, Mm1, M1 (CLKB), M2 (X) | 19 / 21 |
| `doma2222o_2` | AND-OR: four terms of two-high stacks (A1 at dyn, A2 at the foot; four parallel stacks per term, each on a node of its own), footer MF (CLK), precharge MP, keeper MK1 (X), output inverter; pins A1 A2 B1 B2 C1 C2 D1 D2 CLK VGND VNB VPB VPWR X | 37 / 37 |

"Drawn" counts the parallel precharge fingers (MP2, MP3) as the schematic lists them;
netgen merges them, and the circuit counts equal the dissertation's Table 4.6. Two
readings of the text (the figures are missing): Kumar's Mn2 is gated by X, and the
always-on keepers sit on the VPWR side.

## The target: 135 ps, and why

Iso-delay = A0 rise -> X rise (50 %-50 %), A0 rising 0.3 ns into evaluate, others low, tt
25 C 1.8 V, 50 ps slews, 5 fF (the dissertation's load), extracted C netlist of urow272,
+-3 % (`TARGET_PS` in `char/domino/bench.py`). The sizes were found with
`char/domino/explore.py` (draws, extracts and retargets each candidate in build/explore/,
measures tpd and the protocol's precharge fight on both rows) and then signed off.

Three things set the speed of the diode-footed cells in sky130 (evidence:
`char/domino/explore_dfd.json`, variants of the chosen dfd, urow272 tpd):

- **The diode, not the mirror.** While dyn discharges, the foot rises to the diode's
  Vgs (0.8 V with a 0.42 um diode) and dyn stalls there. At the same cell width, a wide
  diode beats a wide mirror: diode 20.8 / mirror 1.3 um 136.0 ps; 16.9 / 5.2 um 176.6 ps;
  11.7 / 10.4 um 239.1 ps; 1.3 / 20.8 um (M = 16, the dissertation's kind of ratio)
  281.7 ps. So our dfd and sk2 have mirror ratios below 1 (0.062, 0.083).
- **A high-threshold output inverter**: three P fingers (3 um), one nfet (0.42 um), so X
  rises while dyn is still near 1 V. With an nfet in every finger: 162.0 ps instead of 136.0.
- **The precharge fight.** The protocol (src/urowlift/sim_domino.py, unchanged) applies A0
  0.2 ns before CLK rises. In dfd/sk2 M3/M1 tie the foot to VGND during precharge and a wide
  diode does the same in k3, so these cells are footless while CLK is low. A single 0.55 um
  precharge finger loses: X rises 53 ps (urow272) / 87 ps (urow333) *before* CLK
  (`dfd_mpx0`, 126.8 ps). dfd and sk2 therefore have three precharge fingers, two of them
  in a new slot beside the clock inverter (`mpx 2`).

What stops us going faster is the **tap distance**. A cell has no taps of its own; the
placer (and the DRC array wrapper) puts taps beside it, so every diffusion must be within
14 um (the rule table's design margin under LU.2/LU.3, 15 um) of a cell edge: at most 28 um
wide on urow333 (58 sites of 0.48 um). The dfd that fills 27.84 um reaches 136.0 ps; the
next faster ones are too wide (`dfd_wide_d40`: 97.9 ps at 97 sites, `dfd_wide_d56`:
85.6 ps at 113 sites; both fail LU.2/LU.3 on urow333 with `explore.py --drc`). They would
need taps inside the cell, and their diode (26 to 36 um) all but shorts the foot: such a
cell is a footless domino with extra capacitance. **135 ps is therefore the fastest
target all five reach**: the dfd is the limit. At the 28 um limit sk2 reaches 122.2 ps and
k3 107.3 ps; cd reaches 83.4 ps in 22 sites with a 33 ps precharge margin on urow333, and
the footed cdf 57.0 ps (that is `domor8_cdf_2`), so the conventional cells were slowed to
the target (`char/domino/explore_limits.json`).

Since the dfd's keeper got longer (issue 11, "Slow input edges" below), the dfd that fills
the 28 um (58 sites, 32 diode fingers) reaches 122.6 ps (`explore_dfd_slow.json`), so the
limit of the family is now sk2's 122.2 ps at 28 um. The target stays at 135 ps in this
release: the new and resized cells are held to the family's one delay.

## Cells at the target (sizes in um, L 0.15; also in each `.tcl` header and schematic title)

| cell | sites 272 (um) / 333 (um) | sizes | A0->X urow272 (iso bench) | A0->X urow333 |
|---|---|---|---|---|
| cd_1 | 17 (7.82) / 17 (8.16) | PDN 8 x 0.45, MP + MP2 2 x 0.70, MK1 0.42, inverter P 0.64 / N 0.42 | **134.5 ps (-0.4 %)** | 113.2 ps |
| cdf_1 | 18 (8.28) / 18 (8.64) | PDN 8 x 0.65, MF 0.65, MP 0.42, MK1 0.42, inverter P 0.74 / N 0.42 | **134.5 ps (-0.4 %)** | 115.1 ps |
| dfd_1 | 50 (23.00) / 50 (24.00) | PDN 8 x 0.65, MP/MP2/MP3 3 x 0.55, **MK1 0.42 / L 0.35**, clock inverter 0.55 / 0.42, inverter P 3 x 1.0 / N 0.42, **M1 15.6, M2 1.3 (M = 0.083)**, M3 0.65, M4 0.65 | **136.9 ps (+1.4 %)** | 114.2 ps |
| k3_1 | 42 (19.32) / 42 (20.16) | PDN 8 x 0.65, MP 0.70, MK1/MK2/MK3 0.42, inverter P 3 x 0.85 / N 0.42, **Mn1 13.0**, Mn2 0.65 | **135.1 ps (+0.1 %)** | 114.7 ps |
| sk2_1 | 51 (23.46) / 51 (24.48) | PDN 8 x 0.65, MP/MP2/MP3 3 x 0.55, MK1 + MK2 0.42, clock inverter 0.55 / 0.42, inverter P 3 x 1.0 / N 0.42, **Md1 15.6, Mm1 1.3 (M = 0.083)**, M1 0.65, M2 0.65 | **135.6 ps (+0.4 %)** | 114.5 ps |

The iso-delay holds on urow272, where the cells are drawn; the retargeter widens N x1.5 and
P x1.25, so on urow333 they are 16-20 % faster and no longer equal (109-115 ps).

Domino protocol (make sim, 256 vectors + two timing cycles, 5 fF): all pass at tt and ss
on both rows. Precharge margin t_clk_x (X rises this long after CLK in the cycle where A0
arrives 0.2 ns before CLK; sim_domino.py reports it, > 0 is required):

| t_clk_x (ps) | cd_1 | cdf_1 | dfd_1 | k3_1 | sk2_1 | cdf_2 |
|---|---|---|---|---|---|---|
| urow272 tt / ss | 95.4 / 162.7 | 145.7 / 226.6 | 78.7 / 158.7 | 157.5 / 454.1 | 76.9 / 154.1 | 55.6 / 76.8 |
| urow333 tt / ss | 64.1 / 114.5 | 126.1 / 188.5 | **49.0** / 106.1 | 113.7 / 302.9 | 49.7 / 105.8 | 49.8 / 65.1 |

sk2's thin margin on urow333 (5.5 ps before) is now 49.7 ps; the smallest is dfd_1's 49.0 ps
on urow333 at tt (61.9 ps before its resize: the smaller diode grounds less of the foot's
charge). doma2222o_2: 64.3 / 94.2 (urow272 tt / ss), 57.2 / 81.3 (urow333).

## The fast drive: `domor8_cdf_2`

Footed, so no precharge fight, which is why it and not cd was taken. PDN 8 x 4 x 0.65
(2.6 per input), footer MF 0.65 + 8 x 0.65 in the foot block (5.85; CLK reaches it on met1
T5), MP 0.70, MK1 0.42, inverter P 6 x 1.0 / N 0.42; 55 sites (25.3 um; 26.88 um on urow333).

| A0 rise -> X rise, tt, 50 ps slew | urow272 | urow333 |
|---|---|---|
| 10 fF, `bench.py delay --cload 10` (A0 0.3 ns into evaluate) | 63.0 ps | **56.7 ps: meets <= 60 ps** |
| 10 fF, docs/before_after.md (compare_rows) | 65.5 ps | 59.1 ps |
| 5 fF, protocol t_a_x | 57.0 ps | 52.3 ps |

The drive-1 cells at 10 fF on urow333 (bench): cd 150.5, cdf 149.5, dfd 134.4 (129.4 before
its resize), k3 141.4, sk2 135.7 ps: they are the iso-delay family and do not aim at 60 ps. cdf_2 pays for its
speed in noise margin (UNG 0.86 V) and charge sharing (below).

## The AND-OR domino: `doma2222o_2` (issue 12 item 3)

X = A1.A2 + B1.B2 + C1.C2 + D1.D2 (the kit's a22o pin names), footed, sized for speed like
`domor8_cdf_2` and built from the same blocks (footer MF 0.65 + 8 x 0.65 in the foot block,
MP 0.70, MK1 0.42, inverter P 6 x 1.0 / N 0.42); only the pull-down is new
(`dom_pdn_ao`): one N strip at the 0.48 pitch, per term two units of
`foot | A2 | node | A1 | dyn | A1 | node | A2 | foot` (four parallel two-high stacks of
0.65 um, each on an uncontacted node of its own, units and terms sharing the foot
columns); every gate has its pad on the pad row, a term's A1 pads are joined on li over the
free P region above the strip (y 1.66-1.84), its A2 pads by met1 on the pad row. 56 sites
(25.76 um; 26.88 um on urow333, under the 28 um tap limit: three units per term would not
fit). `gen.py` writes the schematic with every stack as two devices and its own node
(netgen does not merge parallel stacks), so LVS checks the stack order too.

| A1 rise -> X rise (A2 high, others low), tt, 50 ps slew | urow272 | urow333 |
|---|---|---|
| 10 fF, `bench.py delay doma2222o_2 --cload 10 --max 60 [--lib urow333]` | 70.2 ps | 61.2 ps |
| 5 fF, protocol t_a_x, tt / ss | 63.4 / 97.4 ps | 56.0 / 83.7 ps |
| one unit per term (`explore_ao.json` ao_nu1, 39 sites), 5 fF | 78.4 ps | 66.8 ps |

The two-high stack costs about 5 ps against cdf_2 at 10 fF on urow333 (61.2 vs 56.7 ps):
the cell does not meet the mission's 60 ps for the fastest domino, which stays cdf_2's.

Its race against a static reference from the kit's hs cells on one bench
(`char/domino/race.py --corner tt|ss`, urowlift.kitref's bench: extracted C netlists, 50 ps
10-90 % ramp, 10 fF on X; the reference is two `a22oi_N` into a `nand2_M`, every N, M in
1, 2, 4, the fastest taken; A1 rise -> X rise with A2 high):

<!-- race table: begin (char/domino/table.py --write) -->
```
race doma2222o_2 against hs static gates: A1 rise -> X rise (A2 high, the other terms low; the domino in evaluate), extracted (C), tt 25 C 1.80 V, 50 ps 10-90 % input, 10 fF, delays 50-50

ours `urow333__doma2222o_2`                 63.4 ps   area 91.11 um2
ours `urow272__doma2222o_2`                 72.4 ps   area 70.07 um2
hs a22oi_1 x 2 + nand2_1                   131.3 ps   area 23.98 um2
hs a22oi_1 x 2 + nand2_2                   118.4 ps   area 27.17 um2
hs a22oi_1 x 2 + nand2_4                   143.5 ps   area 33.57 um2
hs a22oi_2 x 2 + nand2_1                   125.0 ps   area 36.76 um2
hs a22oi_2 x 2 + nand2_2                   105.2 ps   area 39.96 um2
hs a22oi_2 x 2 + nand2_4                   122.6 ps   area 46.35 um2
hs a22oi_4 x 2 + nand2_1                   116.4 ps   area 59.14 um2
hs a22oi_4 x 2 + nand2_2                    93.2 ps   area 62.34 um2
hs a22oi_4 x 2 + nand2_4                   106.7 ps   area 68.73 um2

static reference (fastest) = hs a22oi_4 x 2 + nand2_2: 93.2 ps
ours `urow333__doma2222o_2`: 63.4 ps = 0.68 x the static reference
ours `urow272__doma2222o_2`: 72.4 ps = 0.78 x the static reference
```

```
race doma2222o_2 against hs static gates: A1 rise -> X rise (A2 high, the other terms low; the domino in evaluate), extracted (C), ss 100 C 1.60 V, 50 ps 10-90 % input, 10 fF, delays 50-50

ours `urow333__doma2222o_2`                 93.7 ps   area 91.11 um2
ours `urow272__doma2222o_2`                110.1 ps   area 70.07 um2
hs a22oi_1 x 2 + nand2_1                   191.6 ps   area 23.98 um2
hs a22oi_1 x 2 + nand2_2                   178.6 ps   area 27.17 um2
hs a22oi_1 x 2 + nand2_4                   217.1 ps   area 33.57 um2
hs a22oi_2 x 2 + nand2_1                   181.4 ps   area 36.76 um2
hs a22oi_2 x 2 + nand2_2                   157.9 ps   area 39.96 um2
hs a22oi_2 x 2 + nand2_4                   184.0 ps   area 46.35 um2
hs a22oi_4 x 2 + nand2_1                   166.8 ps   area 59.14 um2
hs a22oi_4 x 2 + nand2_2                   137.9 ps   area 62.34 um2
hs a22oi_4 x 2 + nand2_4                   157.8 ps   area 68.73 um2

static reference (fastest) = hs a22oi_4 x 2 + nand2_2: 137.9 ps
ours `urow333__doma2222o_2`: 93.7 ps = 0.68 x the static reference
ours `urow272__doma2222o_2`: 110.1 ps = 0.80 x the static reference
```
<!-- race table: end -->

## Keeper margin and power at the common delay (urow272, extracted, `bench.py all`)

Conditions (unchanged, never tuned toward the dissertation): UNG: trapezoid pulse on A0
(50 ps edges, 200 ps top, 0.2 ns into evaluate), amplitude 0.05..1.80 V, UNG where peak X =
amplitude, tt 25 C, 5 fF. Charge sharing: cycle 1 evaluates A0 = 1, cycle 2 precharges with
all inputs low, then A0 pulses to VDD/2 for 50 ps. Power: 110 C, 1.8 V, tt models, 50 MHz,
50 % duty, A0 low in precharge and high in evaluate (applied 0.2 ns before CLK), others low,
5 fF, VPWR only (clock and input drivers not counted). Idle: the same, all inputs low.

<!-- keeper table: begin (char/domino/table.py --write) -->
| variant | cell | A->X tt 5 fF (ps) | UNG (V) | charge sharing: dyn droop (mV) / X peak (mV) | power (uW) | idle (uW) | transistors circuit / drawn |
|---|---|---|---|---|---|---|---|
| CD without foot (Fig. 2.1a) | `domor8_cd_1` | 134.5 | 1.180 | 219.0 / 5.4 | 6.675 | 0.137 | 12 / 13 |
| CD with foot (Fig. 2.1b) | `domor8_cdf_1` | 134.5 | 1.177 | 241.1 / 4.3 | 3.329 | 0.069 | 13 / 13 |
| DFD (Fig. 2.2) | `domor8_dfd_1` | 136.9 | 1.395 | 181.4 / 9.7 | 8.785 | 0.867 | 18 / 20 |
| VCD (Fig. 2.4) | not built | - | - | - | - | - | - |
| LPD (Fig. 2.5) | not built | - | - | - | - | - | - |
| CKCCD (Fig. 2.7) | not built | - | - | - | - | - | - |
| HSD (Fig. 2.8) | not built | - | - | - | - | - | - |
| Kumar et al. (Fig. 2.9) | `domor8_k3_1` | 135.1 | 1.437 | 187.3 / 4.9 | 6.032 | 0.135 | 16 / 16 |
| proposed, series keeper (Fig. 3.2) | `domor8_sk2_1` | 135.6 | 1.437 | 181.1 / 8.9 | 8.731 | 0.875 | 19 / 21 |
| CD with foot, fast drive | `domor8_cdf_2` | 57.0 | 0.858 | 431.5 / 29.3 | 9.255 | 0.403 | 13 / 13 |
| AND-OR 2-2-2-2, footed, fast drive | `doma2222o_2` | 63.3 | 0.871 | 396.4 / 30.8 | 8.163 | 0.375 | 37 / 37 |

Against the dissertation's Table 4.6 (180 nm, Spectre; absolute values are not comparable, its numbers are compared, never used as targets):

| variant | dissertation PD (uW) | ours PD (uW) | dissertation UNM (V) | ours UNG (V) | dissertation transistors | ours (circuit) |
|---|---|---|---|---|---|---|
| CD without foot (Fig. 2.1a) | 66.52 | 6.675 | 0.949 | 1.180 | 12 | 12 |
| CD with foot (Fig. 2.1b) | 49.41 | 3.329 | 0.783 | 1.177 | 13 | 13 |
| DFD (Fig. 2.2) | 15.95 | 8.785 | 1.081 | 1.395 | 18 | 18 |
| HSD (Fig. 2.8) | 23.58 | - | 0.72 | - | 18 | - |
| Kumar et al. (Fig. 2.9) | 49.12 | 6.032 | 1.095 | 1.437 | 16 | 16 |
| proposed, series keeper (Fig. 3.2) | 12.36 | 8.731 | 1.102 | 1.437 | 19 | 19 |
<!-- keeper table: end -->

Generated by `.venv/bin/python char/domino/table.py --write` (runs `bench.py all` on each
urow272 cell whose figures are missing, `--rerun` for all). The AND-OR cell's benches drive
A1 with A2 high (its term) and the other inputs low. Variants with no cell are listed as
not built (see "Not built" below). The dissertation's iso-delay is 120 ps, ours 135 ps.

Proposed (sk2) against conventional without foot (cd):

- **Power: claimed 81.1 % less** (its Table 4.6 gives 81.4 %). **Ours: 30.8 % more**
  (8.731 vs 6.675 uW). Not reproduced. Where it goes: the idle bench shows the clock
  inverter and leakage at 0.88 uW, so most of it is per evaluation: the large foot
  (15.6 um diode plus the PDN sources) swings every cycle, and the footless-in-precharge
  cells fight their precharge for the 0.2 ns that A0 leads CLK; cdf, whose footer blocks
  that fight, draws half of cd (3.33 vs 6.68 uW) in the same bench. Leakage, the
  dissertation's reason for the diode, is small here at 110 C (cd idle 0.14 uW).
- **Noise immunity: claimed 56 % better** (its own Table 4.6 gives 1.102 / 0.949 =
  +16.1 %). **Ours: +21.8 %** (1.437 vs 1.180 V): the direction is reproduced, the 56 % is
  not (nor does it follow from the dissertation's table). Our UNG rises with the diode-held
  foot and the high-threshold inverter. With dfd_1's longer (weaker) keeper since the
  slow-edge fix, sk2 and k3 (1.437 V) now lead dfd (1.395 V; 1.495 V with the short
  keeper), the dissertation's order (its DFD 1.081 below Kumar 1.095 and sk2 1.102); the
  gain comes from sk2's series keeper being stronger than dfd's long one, not from a
  feature the short-keeper dfd lacked (k3 = sk2).
- **The AND-OR domino** (`doma2222o_2`) sits with cdf_2, the other fast footed cell:
  UNG 0.871 V, charge-sharing droop 396 mV with X peaking at 31 mV (no glitch, < 10 % VDD),
  8.16 uW at the same activity (A1 toggling with A2 high).
- Ordering: the dissertation has the footed CD below the footless one in UNM (0.783 vs
  0.949); ours are equal (1.177 vs 1.180). In power ours puts the footed CD lowest and the
  diode-footed cells with a clock inverter highest; the dissertation puts the proposed
  design lowest and DFD next.

## Not built in this release (issue 12 item 1, issue 18)

| variant | state | cause |
|---|---|---|
| VCD OR8 (Fig. 2.4) | not drawn | a second dynamic node (the sense amplifier's output) beside the PDN's A and B, a differential pair and M_Dis: more nets than the OR8 floor plan's four met1 tracks (foot, dyn, X, CLKB) carry; needs a floor plan of its own |
| LPD OR8 (Fig. 2.5) | not drawn | the same: node A (PDN drains, on the dyn track), node B (PDN sources, on the foot track) and the new Dyn node; B must reach the gates of M1 (P) and M2 (N) and Dyn the inverter, and every route from the foot track up crosses the A track; tried on paper, no floor plan within the 2.72 um row's tracks was finished |
| CKCCD OR8 (Fig. 2.7) | not drawn | the reference-current replica of the PDN (M5-M8) and the keeper's control node K need their own tracks as above |
| PDB OR8 with keeper, dual-output AND4/NAND4 (issue 18) | not drawn | after the three above |

So the keeper table lists them as not built, and the reduced-swing levels (VCD, LPD) are not
measured. The AND-OR domino reuses the OR8 floor plan and is built.

## Planted faults (tests/test_domino.py)

- **Keeper gate contact removed** in a copy of `domor8_cd_1` (polycont at x 5.925..6.095,
  y 1.38..1.55, replaced by poly and li, so MK1's gate is cut from X): caught by **LVS**
  (does not match) and by the simulation's **DC-path check** ("drives a gate but has no DC
  connection"). cd_1's left part is unchanged by this re-sizing (only the inverter P
  changed), so the coordinates still hit the keeper contact; the tests pass.
- A wrong (AND8) model against the same extracted cell: the protocol fails in evaluate.
- **AND-OR stack node contacted to the foot** (tests/test_faults.py) in a copy of `doma2222o_2` (a diffusion
  contact, li and mcon on the uncontacted node of term A's first stack, x 0.81, so A2 is
  bypassed in that stack): caught by **LVS** and by the **domino protocol** (A1 = 1 with
  A2 = 0 evaluates high; the model says low). A stack's own node is the new kind of node
  of this cell.
- **The characteriser fails when an output stops switching** (char_seq.Plan.check on a
  result with A0 -> X missing at the slowest slew): see "Slow input edges".

## Layout (cells/common/domino.tcl, `dom_or8`)

PDN strip (8 inputs, `pdn_nf` fingers each) | left slot (footer, clock inverter) with `mpx`
extra precharge fingers | clock/keeper block (MP, keepers) | output inverter (`inv_nf`
fingers, `inv_nn` of them with an nfet) | foot block (diode, mirror, CLKB, X and CLK
fingers). met1 tracks: foot y 0.495, dyn 0.865, X 1.575, CLKB (or CLK for footer fingers)
2.05. `char/domino/gen.py` writes each cell's `.tcl`, `.sch` and `.v` from
`char/domino/specs.json`, so the schematic and the drawing come from the same numbers;
LVS checks that they agree.

## Regenerate

```
.venv/bin/python char/domino/gen.py                      # .tcl/.sch/.v from specs.json
for c in cd_1 cdf_1 dfd_1 k3_1 sk2_1 cdf_2; do flow/draw.sh urow272 domor8_$c; done
flow/draw.sh urow272 doma2222o_2
make LIB=urow272 -k -j4 sch drc lvs sim lef xor && make LIB=urow333 -k -j4 sch drc lvs sim lef xor
make -C char/domino delay        # iso-delay of the *_1 cells; cdf_2 against 60 ps (urow333, 10 fF)
for c in cd_1 cdf_1 dfd_1 k3_1 sk2_1 cdf_2; do .venv/bin/python char/domino/bench.py all domor8_$c; done
.venv/bin/python char/domino/bench.py delay domor8_sk2_1 --lib urow333 [--cload 10]
.venv/bin/python char/domino/explore.py --drc char/domino/explore_dfd.json     # the sizing evidence
.venv/bin/python char/domino/explore.py --drc char/domino/explore_limits.json  # each cell's limit
grep measure build/urow333/sim/urow333__domor8_*.tt.txt                        # t_clk_x, t_a_x
.venv/bin/python char/domino/table.py --write                                  # the keeper table
make -C char/domino slow                          # every *_1 cell, slow input edges at ss, both rows
.venv/bin/python char/domino/bench.py slow domor8_dfd_1 --lib urow333 --corner ff
.venv/bin/python char/domino/explore.py --slow --drc char/domino/explore_dfd_slow.json   # the dfd_1 resize
.venv/bin/python char/domino/explore.py --drc char/domino/explore_ao.json      # the AND-OR sizes
.venv/bin/python char/domino/bench.py delay doma2222o_2 --lib urow333 --cload 10 --max 60
.venv/bin/pytest -q tests/test_domino.py
```

## Liberty, timing models, datasheets

`make lib` characterises every domino cell on both rows at tt, ss and ff
(docs/characterization.md): CLK -> X (rising_edge in evaluate, falling_edge in
precharge), A0..A7 -> X (combinational_rise, each input measured), A0's
setup on CLK (A0 must fall this long before CLK rises) and hold (A0 high
at the CLK edge must stay high this long), CLK pulse widths, and the keeper
margins of the UNG and charge-sharing benches above, re-run at every corner in
the characterisation session (Liberty attributes `urowlift_ung_v`,
`urowlift_share_droop_mv`, `urowlift_share_x_peak_mv`; the datasheets list them).
In the CLK -> X arc A0 is high exactly when the CLK ramp starts: earlier, a
footless cell or a diode-footed one (foot grounded in precharge) fights its
precharge device.

## Slow input edges: dfd_1 resized (issue 11 item 2)

Before: urow272 `domor8_dfd_1` at ss (1.60 V, 100 C) did not evaluate when an input rose
in 0.282 ns (20-80 %) into 151 fF, in 0.651 ns into 8.8 fF or more, or in 1.5 ns at any
load, and the characteriser cut its ss tables at 0.122 ns with a note.

Cause: a DC fight. With a slow edge dyn follows the DC balance of the keeper MK1 (on while
X is low) against the PDN nfet in series with the diode-held foot. `bench.py slow` holds A0
high and X at 0 V: dyn settled at **1.084 V** at ss, above the point where the
high-threshold output inverter switches, so X never rose (a fast edge gets through because
dyn's charge is removed before the balance matters). The foot sits at 0.62 V there (32
diode fingers of 0.65 um), which takes most of the PDN nfet's drive.

Fix (sizing search `char/domino/explore_dfd_slow.json`, `explore.py --slow --drc`): a
longer keeper, **MK1 W 0.42 / L 0.35** (the drawing's `kl`; gen.py writes its L into the
schematic), which weakens it without a wider device; then 24 diode fingers instead of 32 to
come back to the iso-delay (a weaker keeper is faster: 122.6 ps with 32 fingers).

| candidate (explore) | urow272 tpd (ps) | DC dyn at ss, urow272 / urow333 (V) | slow points | sites |
|---|---|---|---|---|
| before: L 0.15, 32 diode fingers | 136.0 | 1.084 / - | 6 of 9 fail | 58 |
| L 0.35, 32 | 122.6 | 0.721 / 0.653 | all evaluate | 58 |
| L 0.35, 28 | 128.5 | 0.731 / 0.662 | all evaluate | 54 |
| **L 0.35, 24 (chosen)** | **136.9** | **0.743 / 0.671** | **all evaluate** | **50** |
| L 0.30, 28 | 129.3 | 0.775 / 0.686 | all evaluate | 54 |

The chosen cell is 8 sites smaller than before. Its slow bench on the signed-off netlists
(`bench.py slow domor8_dfd_1 [--lib urow333] --corner ss|tt|ff`: A0 rising in 0.282, 0.651
and 1.5 ns into 0.5, 8.8 and 151 fF, X must reach 90 % VDD within 8 ns; reports in
build/<lib>/char/domor8_dfd_1.slow_<corner>.txt):

<!-- slow table: begin (char/domino/table.py --write) -->
| cell | row | corner | dyn at DC, A0 high, X held low (V) | slowest A0 -> X of the 9 points (ps) | points that evaluate |
|---|---|---|---|---|---|
| `domor8_cd_1` | urow272 | ss | 0.171 | 2685.6 | 9 of 9 |
| `domor8_cdf_1` | urow272 | ss | 0.212 | 2434.6 | 9 of 9 |
| `domor8_dfd_1` | urow272 | ss | 0.743 | 3237.9 | 9 of 9 |
| `domor8_dfd_1` | urow272 | tt | 0.682 | 2024.3 | 9 of 9 |
| `domor8_dfd_1` | urow272 | ff | 0.655 | 1482.4 | 9 of 9 |
| `domor8_dfd_1` | urow333 | ss | 0.671 | 2531.5 | 9 of 9 |
| `domor8_dfd_1` | urow333 | tt | 0.647 | 1742.2 | 9 of 9 |
| `domor8_dfd_1` | urow333 | ff | 0.630 | 1290.3 | 9 of 9 |
| `domor8_k3_1` | urow272 | ss | 0.685 | 3328.4 | 9 of 9 |
| `domor8_sk2_1` | urow272 | ss | 0.744 | 3386.6 | 9 of 9 |
<!-- slow table: end -->

The characteriser no longer cuts tables: `char_seq.Plan.check` raises when an output does
not switch at any (slew, load) point of the promised range (`make lib` fails), and
tests/test_domino.py plants that state (A0 -> X missing at the slowest slew) and expects the
failure; turning the failure back into a note makes that test fail.

