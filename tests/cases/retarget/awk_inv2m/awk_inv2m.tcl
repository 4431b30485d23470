# urow272__awk_inv2m: a test case for the retargeter (tests/test_retarget_cases.py),
# a two-finger inverter drawn by hand with:
#   - split N diffusion: each finger's nfet on its own island (0.27 apart);
#   - a poly bridge across the N-P gap joining the two gate columns, with the
#     input contact on the bridge off the 0.46 grid (centre 1.095);
#   - the output Y on a met1 pin: a met1 strap over mcons on the three drain
#     columns (two N islands, one P drain pair), the label on met1.
# Ports (schematic order): A VGND VNB VPB VPWR Y
sc_begin urow272__awk_inv2m 5
sc_implants
# N island 1: S | gate 1 | D1 ; N island 2: D2 | gate 2 | S
r ndiff 0.24 0.235 0.96 0.885
r ndiff 1.23 0.235 1.95 0.885
r nmoslvt 0.525 0.235 0.675 0.885
r nmoslvt 1.515 0.235 1.665 0.885
r ndiffc 0.30 0.295 0.47 0.825
r locali 0.30 0 0.47 0.905
r ndiffc 1.72 0.295 1.89 0.825
r locali 1.72 0 1.89 0.905
r ndiffc 0.73 0.335 0.90 0.825
r locali 0.73 0.255 0.90 0.905
r ndiffc 1.29 0.335 1.46 0.825
r locali 1.29 0.255 1.46 0.905
# P: one diffusion, S | gate 1 | D1 .. D2 | gate 2 | S
r pdiff 0.24 1.485 1.95 2.485
r pmos 0.525 1.485 0.675 2.485
r pmos 1.515 1.485 1.665 2.485
r pdiffc 0.30 1.545 0.47 2.425
r locali 0.30 1.465 0.47 2.72
r pdiffc 1.72 1.545 1.89 2.425
r locali 1.72 1.465 1.89 2.72
r pdiffc 0.73 1.545 0.90 2.385
r locali 0.73 1.465 0.90 2.465
r pdiffc 1.29 1.545 1.46 2.385
r locali 1.29 1.465 1.46 2.465
# gate columns and the poly bridge between them, contact on the bridge
r poly 0.525 0.105 0.675 2.615
r poly 1.515 0.105 1.665 2.615
r poly 0.525 1.025 1.665 1.295
r polycont 1.01 1.075 1.18 1.245
r locali 0.93 1.075 1.26 1.245
# Y: mcons on the drains, met1 strap (met1 pin)
r mcon 0.73 0.45 0.90 0.62
r mcon 1.29 0.45 1.46 0.62
r mcon 0.73 1.80 0.90 1.97
r mcon 1.29 1.80 1.46 1.97
r metal1 0.70 0.39 0.93 2.03
r metal1 0.70 0.39 1.49 0.68
r metal1 0.70 1.74 1.49 2.03
sc_pin A 1 1.095 1.16 input signal
sc_rails 2 3 4 5
sc_pin Y 6 0.815 1.16 output signal metal1
sc_end
