// -----------------------------------------------------------------------------
// map_cells.v    storage elements for dfflibmap onto the written library
// -----------------------------------------------------------------------------

// One storage element on each output, and no logic between ports and storage.
module map_cells (
    input  clk,
    input  d_pos,
    input  d_neg_reset,
    input  reset_n,
    input  d_latch,
    input  gate_n,
    output reg q_pos,
    output reg q_neg_reset,
    output reg q_latch
);
    // positive-edge D flip-flop
    always @(posedge clk)
        q_pos <= d_pos;

    // negative-edge D flip-flop, asynchronous active-low reset to 0
    always @(negedge clk or negedge reset_n)
        if (!reset_n)
            q_neg_reset <= 1'b0;
        else
            q_neg_reset <= d_neg_reset;

    // D latch, open while gate_n is low
    always @*
        if (!gate_n)
            q_latch = d_latch;
endmodule

// Positive-edge flip-flop with an asynchronous load of a data input: the
// library has no such cell and dfflibmap cannot build one from its cells.
module async_load (
    input  clk,
    input  d,
    input  load,
    input  d_load,
    output reg q
);
    always @(posedge clk or posedge load)
        if (load)
            q <= d_load;
        else
            q <= d;
endmodule

// Positive-edge flip-flop with an asynchronous active-high set: dfflibmap
// builds it from dfrtn_1 with inverters that the library cannot map.
module async_set (
    input  clk,
    input  d,
    input  set,
    output reg q
);
    always @(posedge clk or posedge set)
        if (set)
            q <= 1'b1;
        else
            q <= d;
endmodule
