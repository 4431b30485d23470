// Test model for tests/test_sim.py (ANSI ports, power pins under USE_POWER_PINS).
module urow272__inv_1 (
    input  A,
`ifdef USE_POWER_PINS
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR,
`endif
    output Y
);
    assign Y = ~A;
endmodule
