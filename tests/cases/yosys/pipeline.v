// A flop and latch pipeline on one clock: the sinks' kinds in a row (tests/test_yosys.py).
// Latches are written as always_latch (SystemVerilog), the form Yosys reads without a warning.
module pipeline (
    input  wire clk,
    input  wire rst_n,
    input  wire set_n,
    input  wire d,
    output wire q
);
    reg s1, s2, s3, s4, s5;
    always_ff @(posedge clk) s1 <= d;                       // edge-triggered flop
    always_latch if (clk) s2 = s1;                          // latch, transparent while clk is high
    always_latch if (!clk) s3 = s2;                         // latch, transparent while clk is low
    always_ff @(posedge clk or negedge rst_n)               // asynchronous clear
        if (!rst_n) s4 <= 1'b0; else s4 <= s3;
    always_ff @(posedge clk or negedge set_n)               // asynchronous preset
        if (!set_n) s5 <= 1'b1; else s5 <= s4;
    assign q = s5;
endmodule
