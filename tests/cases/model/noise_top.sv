// noise_top: pll_analog alone, codes held, REF and DIV free: prints DIV - REF (ps) at each REF rise
// ("e K ERR"), for tests/test_model_noise.py's known-answer cases of the seeded noise.
`timescale 1ns / 1fs
module noise_top;
    integer n = 4000;
    wire ref_clk, early, cnt_clk;
    pll_analog u_ana (.coarse(7'd56), .fine(64'h0000_0000_FFFF_FFFF), .div_rst(1'b0),
                      .ref_clk, .early, .cnt_clk);
    integer k = 0;
    initial void'($value$plusargs("n=%d", n));
    always @(posedge ref_clk) begin
        $display("e %0d %.6f", k, u_ana.phase_err_ps);
        k++;
        if (k >= n) $finish;
    end
endmodule
