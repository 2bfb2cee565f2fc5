// sync2: two-flop synchroniser of one level into a REF-fall domain (explicit CDC).
`timescale 1ns / 1ps
module sync2 (
    input  logic clk_n,
    input  logic rst_n,
    input  logic d,
    output logic q
);
    logic m;
    always_ff @(negedge clk_n or negedge rst_n) begin
        if (!rst_n) {q, m} <= 2'b00;
        else        {q, m} <= {m, d};
    end
endmodule
