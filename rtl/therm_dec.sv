// therm_dec: 6-bit fine code to 64 thermometer lines, by 8 rows x 8 columns.
// Code n drives lines 0..n-1 high: rows below code[5:3] are full, the row code[5:3] has its
// first code[2:0] columns on, rows above are off. Line i = 8 * row + column. Monotonic, and
// one more line for each unit step (the row/column split keeps the decoder to two 3-to-8
// thermometers and one AND-OR per line).
`timescale 1ns / 1ps
module therm_dec (
    input  logic [5:0]  code,
    output logic [63:0] fine
);
    logic [7:0] row_full;   // rows entirely on
    logic [7:0] row_act;    // the row being filled
    logic [7:0] col_on;     // columns on in the row being filled
    always_comb begin
        for (int r = 0; r < 8; r++) begin
            row_full[r] = (3'(r) < code[5:3]);
            row_act[r]  = (3'(r) == code[5:3]);
            col_on[r]   = (3'(r) < code[2:0]);
        end
        for (int r = 0; r < 8; r++)
            for (int k = 0; k < 8; k++)
                fine[8 * r + k] = row_full[r] | (row_act[r] & col_on[k]);
    end
endmodule
