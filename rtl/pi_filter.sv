// pi_filter: bang-bang proportional-integral loop filter of the ADPLL (REF-fall domain).
//
// Timing (DR-4, DR-23, DR-24): the detector decides at REF rise; this filter takes `early` in ONE
// flop (sign_q) on REF fall, 4 ns later, so the sample never meets the SR latch's transition.
// Nothing else reads `early`. Whatever depends on the new decision is registered on the same
// fall twice, once for each sign (the code, the gear and the reversal count), and the sign
// flop chooses: after the fall only the sign mux (and the preset mux) and therm_dec reach the
// fine lines, which must settle before REF rise. The fine code therefore moves about 0.5 cycle
// after the decision, as before; the integrator is updated from sign_q one edge later (1.5
// cycles; the integral path is slow, so this costs nothing in the loop).
//
//   code = round(integral) + beta * sign,  clamped to 0..63
//   integral += alpha * sign                (FRAC fractional bits, saturating to 0..63.99)
//
// sign = +1 means "raise the fine code". With FINE_SLOWS = 1 (a higher fine code puts more
// capacitance on the tail and lowers the frequency) early = 1 (DIV before REF: DCO fast)
// raises the code. Flip FINE_SLOWS once if the DCO's measured polarity is the other one.
//
// Gear shift (DR-1): acquisition gains (beta_acq, alpha_acq) until `gear_rev` reversals of the
// sampled sign have been counted, then tracking gains (beta_trk, alpha_trk); the integrator
// carries over. A reversal is sign_q against the sign_q before it: each sign's candidate count
// is that of the present sign_q plus one if it differs, so the count and the gear chosen by
// the new sign_q are the same, and in the same cycle, as a count taken from `early` itself.
// No lock flag takes part in it.
//
// Preset mode: while `preset_mode` is high the codes shown are the preset codes (a mux, so it
// works without REF running) and the filter is held (`run` cleared at each REF fall; the
// asynchronous reset clears it too). At the first REF fall with it low the integrator is loaded
// with the preset fine code and fraction and the loop runs from there, in acquisition gear.
// `load` reloads a running filter the same way at one REF fall (band handover). Only rst_n is
// asynchronous (one reset net for synthesis); a `run` still unknown after power-up (no reset
// edge in a simulation) takes the load branch at the first fall.
`timescale 1ns / 1ps
module pi_filter #(
    parameter int FRAC = 8,            // fractional bits of the integrator and of alpha
    parameter bit FINE_SLOWS = 1'b1    // 1: a higher fine code lowers the DCO frequency
) (
    input  logic            ref_clk,        // 125 MHz reference; the filter runs on its fall
    input  logic            rst_n,          // asynchronous reset, active low
    input  logic            early,          // detector: 1 = DIV edge before REF edge (DCO fast)
    input  logic            preset_mode,    // 1: hold the preset codes
    input  logic [6:0]      preset_coarse,
    input  logic [5:0]      preset_fine,
    input  logic [FRAC-1:0] preset_frac,    // fraction loaded with preset_fine
    input  logic            load,           // synchronous: reload the running filter (handover)
    input  logic [3:0]      beta_acq,       // proportional gain, acquisition (units)
    input  logic [3:0]      beta_trk,       // proportional gain, tracking (units)
    input  logic [7:0]      alpha_acq,      // integral gain, acquisition (units / 2^FRAC)
    input  logic [7:0]      alpha_trk,      // integral gain, tracking (units / 2^FRAC)
    input  logic [4:0]      gear_rev,       // sign reversals before the tracking gear
    output logic [6:0]      coarse,
    output logic [5:0]      code,           // fine code 0..63 (to therm_dec)
    output logic [6+FRAC-1:0] integral,     // integrator, 6.FRAC unsigned (for lock_det)
    output logic            tracking,       // 1 = tracking gains in use
    output logic            running,        // 0 = preset codes are shown
    output logic            sign            // the sampled decision (1 = early), for lock_det
);
    localparam int W = 6 + FRAC;                       // integrator width
    localparam logic [W:0] IMAX = {1'b0, {W{1'b1}}};   // 63.99.. in 6.FRAC

    logic            run;       // 0 while preset/reset: outputs are the preset codes
    logic            sign_q;    // the one flop that takes `early` (DR-4, DR-24)
    logic [W-1:0]    acc;       // integrator
    logic [6:0]      coarse_q;
    logic [5:0]      code_u, code_d;   // the code for each sign of sign_q (DR-23)
    logic            trk_u, trk_d;     // the gear for each sign
    logic [4:0]      nrev_u, nrev_d;   // the reversal count for each sign

    // 1: the sampled decision asks for a higher fine code; it chooses every candidate
    wire       up   = (sign_q == FINE_SLOWS);
    wire       trk  = up ? trk_u : trk_d;
    wire [4:0] nrev = up ? nrev_u : nrev_d;
    wire [5:0] code_run = up ? code_u : code_d;

    wire [7:0] alpha = trk ? alpha_trk : alpha_acq;

    // integrator step, saturating to 0 .. 64 - 2^-FRAC
    logic [W:0]   acc_up, acc_dn;
    logic [W-1:0] acc_next;
    always_comb begin
        acc_up = {1'b0, acc} + {{(W + 1 - 8){1'b0}}, alpha};
        acc_dn = {1'b0, acc} - {{(W + 1 - 8){1'b0}}, alpha};
        if (up) acc_next = (acc_up > IMAX) ? IMAX[W-1:0] : acc_up[W-1:0];
        else    acc_next = acc_dn[W] ? '0 : acc_dn[W-1:0];    // borrow: below zero
    end

    // the next fall's state for each sign it may sample: a running step, or a (re)load
    logic ld;                    // an unknown `run` (no reset edge) takes the load branch
    always_comb if (run && !load) ld = 1'b0; else ld = 1'b1;
    wire [W-1:0]  acc_n  = ld ? {preset_fine, preset_frac} : acc_next;
    wire [4:0]    nrev_n = ld ? 5'd0 : nrev;
    wire          trk_n  = ld ? 1'b0 : trk;
    // a reversal: the candidate's sign differs from sign_q (none counted at a load)
    wire [4:0] nrev_nu = (!trk_n && !ld && !up && nrev_n != 5'h1f) ? nrev_n + 5'd1 : nrev_n;
    wire [4:0] nrev_nd = (!trk_n && !ld &&  up && nrev_n != 5'h1f) ? nrev_n + 5'd1 : nrev_n;
    wire       trk_nu  = trk_n || (nrev_nu >= gear_rev);
    wire       trk_nd  = trk_n || (nrev_nd >= gear_rev);

    // code = round(integral) +- beta, clamped to 0..63, for each sign
    function automatic logic [5:0] clamp6(input logic signed [8:0] c);
        return (c < 0) ? 6'd0 : (c > 63) ? 6'd63 : c[5:0];
    endfunction
    logic [6:0] iround;          // 0..64
    logic [3:0] beta_u, beta_d;
    always_comb begin
        iround = 7'((({1'b0, acc_n} + (W + 1)'(1 << (FRAC - 1))) >> FRAC));
        beta_u = trk_nu ? beta_trk : beta_acq;
        beta_d = trk_nd ? beta_trk : beta_acq;
    end
    wire [5:0] code_nu = clamp6($signed({2'b0, iround}) + $signed({5'b0, beta_u}));
    wire [5:0] code_nd = clamp6($signed({2'b0, iround}) - $signed({5'b0, beta_d}));

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            run      <= 1'b0;
            sign_q   <= 1'b0;
            acc      <= '0;
            coarse_q <= '0;
            code_u   <= '0;  code_d <= '0;
            trk_u    <= 1'b0; trk_d <= 1'b0;
            nrev_u   <= '0;  nrev_d <= '0;
        end else if (preset_mode) begin
            run      <= 1'b0;
            sign_q   <= 1'b0;
            acc      <= '0;
            coarse_q <= '0;
            code_u   <= '0;  code_d <= '0;
            trk_u    <= 1'b0; trk_d <= 1'b0;
            nrev_u   <= '0;  nrev_d <= '0;
        end else begin                    // running, or the first REF fall after the preset
            run      <= 1'b1;             // or a reload (ld)
            sign_q   <= early;
            acc      <= acc_n;
            if (ld) coarse_q <= preset_coarse;
            code_u   <= code_nu; code_d <= code_nd;
            trk_u    <= trk_nu;  trk_d  <= trk_nd;
            nrev_u   <= nrev_nu; nrev_d <= nrev_nd;
        end
    end

    wire show = run && !preset_mode;
    assign code     = show ? code_run : preset_fine;
    assign coarse   = show ? coarse_q : preset_coarse;
    assign integral = show ? acc : {preset_fine, preset_frac};
    assign sign     = sign_q;
    assign tracking = trk;
    assign running  = run;
endmodule
