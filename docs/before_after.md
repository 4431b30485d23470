# Before and after the retarget (urow272 -> urow333)

Measured by `make before-after` (`python -m urowlift.compare_rows --out docs/before_after.md`) after `make signoff`.
    python -m urowlift.compare_rows --out docs/before_after.md      (make before-after)

Delay is the slower of the output's rise and fall (50 %-50 %); energy is the
charge drawn from VDD over one input rise and fall, less leakage, times VDD.
For a cell that got slower the table gives the measured cause: the extracted
capacitance on the output and the internal nets, and the drawn device widths.

| cell | delay 2.72 (ps) | delay 3.33 (ps) | change | energy 2.72 (fJ) | energy 3.33 (fJ) | C out 2.72/3.33 (fF) | C internal 2.72/3.33 (fF) | W n/p 2.72 | W n/p 3.33 | slower because |
|---|---|---|---|---|---|---|---|---|---|---|
| buf_2 | 106.6 | 100.7 | -5.6 % | 61.0 | 70.4 | 0.38 / 0.48 | 0.83 / 0.95 | 1.72 / 2.64 | 2.58 / 3.3 |  |
| buf_8 | 78.3 | 76.7 | -2.1 % | 140.3 | 176.5 | 1.70 / 2.02 | 2.44 / 2.76 | 7.15 / 11 | 10.725 / 13.75 |  |
| clkbuf_4 | 77.6 | 71.9 | -7.3 % | 81.3 | 96.0 | 0.79 / 0.93 | 1.38 / 1.57 | 2.52 / 6 | 3.78 / 7.5 |  |
| conb_1 | no logic arc | | | | | | | | | |
| decap_8 | no logic arc | | | | | | | | | |
| fill_1 | no logic arc | | | | | | | | | |
| fill_2 | no logic arc | | | | | | | | | |
| inv_1 | 82.1 | 71.4 | -13.1 % | 38.6 | 40.4 | 0.31 / 0.40 | 0.00 / 0.00 | 0.65 / 1 | 0.975 / 1.25 |  |
| inv_4 | 37.9 | 35.6 | -6.0 % | 49.3 | 54.5 | 0.82 / 0.99 | 0.00 / 0.00 | 2.6 / 4 | 3.9 / 5 |  |
| tap_1 | no logic arc | | | | | | | | | |
