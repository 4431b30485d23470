# Before and after the retarget (urow272 -> urow333)

Measured by `make before-after` (`python -m urowlift.compare_rows --out docs/before_after.md`) after `make signoff`.
Delay is the slower of the output's rise and fall (50 %-50 %) on the cell's
main arc (latches transparent, clock gates enabled, domino gates in evaluate
after a precharge: A0 rise to X rise only); energy is the charge drawn from
VDD over one input rise and fall, less leakage, times VDD.
For a cell that got slower the table gives the measured cause: the extracted
capacitance on the output and the internal nets, and the drawn device widths.

| cell | arc | delay 2.72 (ps) | delay 3.33 (ps) | change | energy 2.72 (fJ) | energy 3.33 (fJ) | C out 2.72/3.33 (fF) | C internal 2.72/3.33 (fF) | W n/p 2.72 | W n/p 3.33 | slower because |
|---|---|---|---|---|---|---|---|---|---|---|---|
| buf_2 | A->X | 93.5 | 84.6 | -9.5 % | 62.0 | 75.2 | 0.38 / 0.66 | 0.84 / 1.10 | 1.72 / 3 | 2.58 / 3.75 |  |
| buf_8 | A->X | 56.8 | 54.6 | -3.7 % | 148.2 | 184.2 | 1.70 / 2.08 | 2.85 / 3.19 | 7.8 / 14 | 11.7 / 17.5 |  |
| clkbuf_4 | A->X | 77.6 | 71.6 | -7.7 % | 81.3 | 95.4 | 0.79 / 0.96 | 1.38 / 1.58 | 2.52 / 6 | 3.78 / 7.5 |  |
| conb_1 | no logic arc | | | | | | | | | | |
| decap_8 | no logic arc | | | | | | | | | | |
| dlclkp_1 | CLK->GCLK | 101.5 | 87.8 | -13.5 % | 74.5 | 86.9 | 0.36 / 0.48 | 7.21 / 8.01 | 5.4 / 8.64 | 8.1 / 10.8 |  |
| dlclkp_4 | CLK->GCLK | 69.5 | 62.9 | -9.5 % | 162.4 | 201.4 | 1.53 / 1.89 | 15.16 / 16.60 | 13.95 / 22.32 | 20.925 / 27.9 |  |
| dlrtp_1 | D->Q | 215.3 | 208.1 | -3.3 % | 74.3 | 87.8 | 1.13 / 1.34 | 4.77 / 5.39 | 4.5 / 7.2 | 6.75 / 9 |  |
| dlxbp_1 | D->Q | 216.3 | 211.6 | -2.2 % | 81.7 | 98.9 | 1.28 / 1.56 | 2.82 / 3.28 | 3.6 / 5.76 | 5.4 / 7.2 |  |
| dlxtn_1 | D->Q | 215.1 | 209.0 | -2.9 % | 74.8 | 88.4 | 1.79 / 1.98 | 2.88 / 3.32 | 3.15 / 5.04 | 4.725 / 6.3 |  |
| dlxtp_1 | D->Q | 210.0 | 205.1 | -2.3 % | 71.0 | 84.6 | 0.84 / 1.06 | 2.80 / 3.25 | 3.15 / 5.04 | 4.725 / 6.3 |  |
| domor8_cd_1 | A0->X | 184.6 | 159.9 | -13.4 % | 56.2 | 61.6 | 0.62 / 0.93 | 2.13 / 2.41 | 4.02 / 2.46 | 6.03 / 3.075 |  |
| domor8_cdf_1 | A0->X | 180.4 | 154.5 | -14.4 % | 54.4 | 58.2 | 0.62 / 0.79 | 4.13 / 4.56 | 6.27 / 1.58 | 9.405 / 1.975 |  |
| domor8_cdf_2 | A0->X | 65.5 | 58.1 | -11.3 % | 75.4 | 84.1 | 2.13 / 2.48 | 15.37 / 17.38 | 27.07 / 7.12 | 40.605 / 8.9 |  |
| domor8_dfd_1 | A0->X | 167.4 | 141.4 | -15.5 % | 65.6 | 74.4 | 1.88 / 2.31 | 15.24 / 16.20 | 24.24 / 5.62 | 36.36 / 7.035 |  |
| domor8_k3_1 | A0->X | 173.0 | 148.0 | -14.4 % | 61.0 | 67.8 | 1.64 / 1.84 | 10.72 / 11.18 | 19.27 / 4.51 | 28.905 / 5.645 |  |
| domor8_sk2_1 | A0->X | 167.2 | 137.6 | -17.7 % | 66.6 | 74.2 | 1.90 / 2.12 | 15.49 / 16.18 | 24.24 / 6.04 | 36.36 / 7.56 |  |
| fill_1 | no logic arc | | | | | | | | | | |
| fill_2 | no logic arc | | | | | | | | | | |
| inv_1 | A->Y | 50.4 | 45.0 | -10.8 % | 40.2 | 42.2 | 0.36 / 0.45 | 0.00 / 0.00 | 0.65 / 2 | 0.975 / 2.5 |  |
| inv_4 | A->Y | 37.9 | 35.4 | -6.4 % | 49.3 | 54.0 | 0.82 / 1.02 | 0.00 / 0.00 | 2.6 / 4 | 3.9 / 5 |  |
| sdlclkp_1 | CLK->GCLK | 101.3 | 87.8 | -13.4 % | 75.0 | 87.7 | 0.36 / 0.48 | 8.71 / 9.58 | 6.31 / 11.52 | 9.475 / 14.4 |  |
| tap_1 | no logic arc | | | | | | | | | | |
