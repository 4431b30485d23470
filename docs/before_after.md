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
| buf_2 | A->X | 93.5 | 81.8 | -12.6 % | 62.0 | 71.5 | 0.38 / 0.48 | 0.84 / 0.96 | 1.72 / 3 | 2.58 / 3.75 |  |
| buf_8 | A->X | 56.8 | 55.0 | -3.1 % | 148.2 | 186.1 | 1.70 / 2.02 | 2.85 / 3.21 | 7.8 / 14 | 11.7 / 17.5 |  |
| clkbuf_4 | A->X | 77.6 | 71.9 | -7.3 % | 81.3 | 96.0 | 0.79 / 0.93 | 1.38 / 1.57 | 2.52 / 6 | 3.78 / 7.5 |  |
| conb_1 | no logic arc | | | | | | | | | | |
| decap_8 | no logic arc | | | | | | | | | | |
| dlclkp_1 | CLK->GCLK | 101.5 | 87.8 | -13.5 % | 74.5 | 86.8 | 0.36 / 0.44 | 7.21 / 8.00 | 5.4 / 8.64 | 8.1 / 10.8 |  |
| dlclkp_4 | CLK->GCLK | 69.5 | 62.8 | -9.7 % | 162.4 | 201.1 | 1.53 / 1.81 | 15.16 / 16.82 | 13.95 / 22.32 | 20.925 / 27.9 |  |
| dlrtp_1 | D->Q | 215.3 | 207.3 | -3.7 % | 74.3 | 87.4 | 1.13 / 1.28 | 4.77 / 5.34 | 4.5 / 7.2 | 6.75 / 9 |  |
| dlxbp_1 | D->Q | 216.3 | 207.1 | -4.3 % | 81.7 | 98.6 | 1.28 / 1.40 | 2.82 / 3.13 | 3.6 / 5.76 | 5.4 / 7.2 |  |
| dlxtn_1 | D->Q | 215.1 | 209.8 | -2.5 % | 74.8 | 89.5 | 1.79 / 2.03 | 2.88 / 3.34 | 3.15 / 5.04 | 4.725 / 6.3 |  |
| dlxtp_1 | D->Q | 210.0 | 200.8 | -4.3 % | 71.0 | 82.9 | 0.84 / 0.96 | 2.80 / 3.11 | 3.15 / 5.04 | 4.725 / 6.3 |  |
| domor8_cd_1 | A0->X | 184.6 | 153.2 | -17.0 % | 56.2 | 59.6 | 0.62 / 0.71 | 2.13 / 2.34 | 4.02 / 2.46 | 6.03 / 3.075 |  |
| domor8_cdf_1 | A0->X | 180.4 | 152.0 | -15.7 % | 54.4 | 57.5 | 0.62 / 0.72 | 4.13 / 4.53 | 6.27 / 1.58 | 9.405 / 1.975 |  |
| domor8_cdf_2 | A0->X | 65.5 | 59.1 | -9.8 % | 75.4 | 85.3 | 2.13 / 2.55 | 15.37 / 17.18 | 27.07 / 7.12 | 40.605 / 8.9 |  |
| domor8_dfd_1 | A0->X | 169.9 | 132.4 | -22.0 % | 69.6 | 76.2 | 1.81 / 2.05 | 17.06 / 18.47 | 29.44 / 5.62 | 44.16 / 7.035 |  |
| domor8_k3_1 | A0->X | 173.0 | 143.8 | -16.9 % | 61.0 | 67.7 | 1.64 / 1.86 | 10.72 / 11.61 | 19.27 / 4.51 | 28.905 / 5.645 |  |
| domor8_sk2_1 | A0->X | 167.2 | 137.7 | -17.6 % | 66.6 | 75.5 | 1.90 / 2.24 | 15.49 / 16.79 | 24.24 / 6.04 | 36.36 / 7.56 |  |
| fill_1 | no logic arc | | | | | | | | | | |
| fill_2 | no logic arc | | | | | | | | | | |
| inv_1 | A->Y | 50.4 | 45.1 | -10.6 % | 40.2 | 42.3 | 0.36 / 0.46 | 0.00 / 0.00 | 0.65 / 2 | 0.975 / 2.5 |  |
| inv_4 | A->Y | 37.9 | 35.6 | -6.0 % | 49.3 | 54.5 | 0.82 / 0.99 | 0.00 / 0.00 | 2.6 / 4 | 3.9 / 5 |  |
| sdlclkp_1 | CLK->GCLK | 101.3 | 87.7 | -13.5 % | 75.0 | 87.6 | 0.36 / 0.44 | 8.71 / 9.61 | 6.31 / 11.52 | 9.475 / 14.4 |  |
| tap_1 | no logic arc | | | | | | | | | | |
