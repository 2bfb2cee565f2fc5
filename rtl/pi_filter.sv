// pi_filter: bang-bang proportional-integral loop filter of the ADPLL (REF-fall domain).
//
// Timing (DR-4): the detector decides at REF rise; this filter takes `early` in ONE flop on
// REF fall (4 ns later, so the sample never meets the SR latch's transition) and the fine code
// follows that flop combinationally, so the fine lines move about 0.5 cycle after the decision.
// The integrator is updated from the same flop one edge later (its latency is 1.5 cycles; the
// integral path is slow, so this costs nothing in the loop and keeps `early` in one flop).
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
// carries over. No lock flag takes part in it.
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
    logic            sign_q;    // the one flop that takes `early` (DR-4)
    logic [W-1:0]    acc;       // integrator
    logic [6:0]      coarse_q;
    logic            trk;
    logic [4:0]      nrev;

    // 1: the sampled decision asks for a higher fine code
    wire up = (sign_q == FINE_SLOWS);

    wire [3:0] beta  = trk ? beta_trk  : beta_acq;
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

    // code = round(integral) +- beta, clamped to 0..63
    logic [6:0] iround;          // 0..64
    logic signed [8:0] csum;
    always_comb begin
        iround = 7'((({1'b0, acc} + (W + 1)'(1 << (FRAC - 1))) >> FRAC));
        csum = up ? $signed({2'b0, iround}) + $signed({5'b0, beta})
                  : $signed({2'b0, iround}) - $signed({5'b0, beta});
    end
    wire [5:0] code_run = (csum < 0) ? 6'd0 : (csum > 63) ? 6'd63 : csum[5:0];

    // sign reversals counted in acquisition; the gear shifts when the count reaches gear_rev
    wire       rev       = (early != sign_q);
    wire [4:0] nrev_next = (rev && nrev != 5'h1f) ? nrev + 5'd1 : nrev;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            run      <= 1'b0;
            sign_q   <= 1'b0;
            acc      <= '0;
            coarse_q <= '0;
            trk      <= 1'b0;
            nrev     <= '0;
        end else if (preset_mode) begin
            run      <= 1'b0;
            sign_q   <= 1'b0;
            acc      <= '0;
            coarse_q <= '0;
            trk      <= 1'b0;
            nrev     <= '0;
        end else if (run && !load) begin
            sign_q   <= early;
            acc      <= acc_next;
            if (!trk) begin
                nrev <= nrev_next;
                trk  <= (nrev_next >= gear_rev);
            end
        end else begin                    // first REF fall after the preset, or a reload
            run      <= 1'b1;
            sign_q   <= early;
            acc      <= {preset_fine, preset_frac};
            coarse_q <= preset_coarse;
            trk      <= (gear_rev == 5'd0);
            nrev     <= '0;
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
