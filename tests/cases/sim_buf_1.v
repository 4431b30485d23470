// Test model for tests/test_sim.py (non-ANSI ports, no power pins).
module urow272__buf_1 (A, X);
    input  A;
    output X;
    buf b0 (X, A);
endmodule
