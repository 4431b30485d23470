# urow272__awk_nand2: a test case for the retargeter (tests/test_retarget_cases.py),
# drawn by hand so that its pins sit where the library's own procedures never
# put them:
#   - A and B on poly-contact pads off the 0.46 grid (centres 0.385 and 1.245),
#     on opposite sides of their gates;
#   - the output column Y at exactly li.3 (0.17) from both pads, with an li1
#     jog over the series N stack to the N drain;
#   - series N (no contact between the gates), parallel P with a shared drain.
# Ports (schematic order): A B VGND VNB VPB VPWR Y
sc_begin urow272__awk_nand2 4
sc_implants
# N: series stack, S contact | gate A | gate B | drain contact
r ndiff 0.24 0.235 1.39 0.885
r nmoslvt 0.525 0.235 0.675 0.885
r nmoslvt 0.955 0.235 1.105 0.885
r ndiffc 0.30 0.295 0.47 0.825
r locali 0.30 0 0.47 0.905
r ndiffc 1.16 0.335 1.33 0.825
r locali 1.16 0.255 1.33 0.905
# P: parallel, S1 | gate A | Y | gate B | S2
r pdiff 0.24 1.485 1.39 2.485
r pmos 0.525 1.485 0.675 2.485
r pmos 0.955 1.485 1.105 2.485
r pdiffc 0.30 1.545 0.47 2.425
r locali 0.30 1.465 0.47 2.72
r pdiffc 0.73 1.545 0.90 2.385
r pdiffc 1.16 1.545 1.33 2.425
r locali 1.16 1.465 1.33 2.72
# gates with their pads: A's contact left of its gate, B's right of its gate
r poly 0.525 0.105 0.675 2.615
r poly 0.22 1.025 0.675 1.295
r polycont 0.30 1.075 0.47 1.245
r locali 0.22 1.075 0.56 1.245
r poly 0.955 0.105 1.105 2.615
r poly 0.955 1.025 1.41 1.295
r polycont 1.16 1.075 1.33 1.245
r locali 1.07 1.075 1.41 1.245
# Y: column 0.17 from both pads, jog to the N drain
r locali 0.73 0.50 0.90 2.465
r locali 0.73 0.50 1.33 0.67
sc_pin A 1 0.385 1.16 input signal
sc_pin B 2 1.245 1.16 input signal
sc_rails 3 4 5 6
sc_pin Y 7 0.815 1.16 output signal
sc_end
