// lock_det: judges the loop from the integrator and the detector's signs (DR-1, DR-15).
// REF-fall domain. It measures; the sequencer decides what the measures mean in its state.
//
// Window: 256 REF cycles from `restart` (and back to back after it): the integrator's least and
// greatest value and its sum (the window's mean, 6.8). At the window's end, `win_done` for one
// cycle with `win_ok` = spread (greatest - least) <= spread_lim units AND no run of equal signs
// longer than 2 * run_half cycles in the window. 256 cycles, because in 32 the integrator moves at
// most 32 alpha_trk (about one unit), inside any sensible limit, so a short window cannot fail.
// Runs: the length of the current run of equal detector signs; `run_long` as soon as it passes
// 2 * run_half (default 100 cycles: a 1 MHz step at slow holds one sign for about 530).
// Rail: the integrator at 0 or at its top (63.996).
`timescale 1ns / 1ps
module lock_det #(
    parameter int FRAC = 8
) (
    input  logic              ref_clk,
    input  logic              rst_n,
    input  logic              restart,      // start a new window and a new run count
    input  logic [6+FRAC-1:0] integral,     // 6.FRAC
    input  logic              sign,         // the filter's sampled decision
    input  logic [3:0]        spread_lim,   // units
    input  logic [7:0]        run_half,     // longest allowed run / 2
    output logic              win_done,
    output logic              win_ok,
    output logic [6+FRAC-1:0] avg,          // the last complete window's mean
    output logic              run_long,
    output logic              rail
);
    localparam int W = 6 + FRAC;
    logic [7:0]    n;
    logic [W-1:0]  lo, hi;
    logic [W+7:0]  sum;
    logic [8:0]    run;
    logic          sign_p, long_seen, first;

    wire [8:0] run_lim  = {run_half, 1'b0};
    wire [8:0] run_next = (first || sign != sign_p) ? 9'd1 : (run == 9'h1ff ? run : run + 9'd1);
    wire       long_now = run_next > run_lim;
    wire [W-1:0] lo_n = (integral < lo) ? integral : lo;
    wire [W-1:0] hi_n = (integral > hi) ? integral : hi;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            n <= '0; lo <= '1; hi <= '0; sum <= '0; run <= '0; sign_p <= 1'b0;
            long_seen <= 1'b0; first <= 1'b1; win_done <= 1'b0; win_ok <= 1'b0; avg <= '0;
            run_long <= 1'b0;
        end else if (restart) begin
            n <= '0; lo <= '1; hi <= '0; sum <= '0; run <= '0; long_seen <= 1'b0;
            first <= 1'b1; win_done <= 1'b0; run_long <= 1'b0;
        end else begin
            first    <= 1'b0;
            sign_p   <= sign;
            run      <= run_next;
            run_long <= long_now;
            n        <= n + 8'd1;
            if (n == 8'd255) begin
                win_done  <= 1'b1;
                win_ok    <= ((hi_n - lo_n) <= {spread_lim, {FRAC{1'b0}}}) && !(long_seen || long_now);
                avg       <= W'((sum + {8'd0, integral}) >> 8);
                lo <= '1; hi <= '0; sum <= '0; long_seen <= 1'b0;
            end else begin
                win_done  <= 1'b0;
                lo <= lo_n; hi <= hi_n; sum <= sum + {8'd0, integral};
                long_seen <= long_seen | long_now;
            end
        end
    end
    assign rail = (integral == '0) || (integral == '1);
endmodule
