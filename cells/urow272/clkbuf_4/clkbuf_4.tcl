# urow272__clkbuf_4: 2 x (0.42/1.00) then 4 x (0.42/1.00); the narrow nfet
# against the full pfet balances rise and fall for clock edges.
# Ports (schematic order): A VGND VNB VPB VPWR X
sc_begin urow272__clkbuf_4 9
sc_implants
lassign [sc_chain 9 {{2 0.42 1.00} {4 0.42 1.00}}] xa xx
sc_pin A 1 $xa 1.16 input signal
sc_rails 2 3 4 5
sc_pin X 6 $xx 1.16 output signal
sc_end
