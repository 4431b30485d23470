// Test model for tests/test_sim.py.
module urow272__nand2_1 (A, B, VGND, VNB, VPB, VPWR, Y);
    input A, B;
    input VGND, VNB, VPB, VPWR;
    output Y;
    assign Y = ~(A & B);
endmodule
