// sync2_pos: two-flop synchroniser of one level into a rising-edge domain (cnt_clk; explicit CDC).
`timescale 1ns / 1ps
module sync2_pos (
    input  logic clk,
    input  logic rst_n,
    input  logic d,
    output logic q
);
    logic m;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) {q, m} <= 2'b00;
        else        {q, m} <= {m, d};
    end
endmodule
