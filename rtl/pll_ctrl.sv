// pll_ctrl: the PLL's product logic, top level (synthesisable; Yosys read_slang, Icarus).
//
//   regs ──> seq ──> pi_filter ──> therm_dec ──> fine[63:0]
//             │  ╲──> coarse[6:0], div_rst, clk_en, lock, lol
//             ├──> band_search ──> band_counter (cnt_clk: ripple bits, handshake to REF)
//             └──> lock_det (integrator window, sign runs, rails)
//
// Clock domains: everything on the FALL of ref_clk (125 MHz; the detector decides at REF rise,
// `early` is taken in one flop 4 ns later, DR-4), except band_counter's cnt_clk side (the /4 tap,
// its ripple bits, and its two-flop gate synchroniser); its count crosses to REF only after a
// two-flop acknowledge (band_counter's notes). rst_n is asynchronous, active low, and returns the
// registers to their defaults; after it the sequencer starts by itself (CTRL.enable is 1).
// Reset: rst_n asserts at once and is released through a two-flop synchroniser on REF fall
// (u_rst: the sequencer, search, counter, filter, lock detector; band_counter has its own on
// cnt_clk). regs takes rst_n itself: each of its flops holds its default until written, so a
// release near an edge changes none, and the port may write at the first REF fall.
// Register map and fail codes: regs. States: seq. The fine code's polarity: FINE_SLOWS = 0,
// a higher code RAISES the DCO frequency (dco_core: a high line turns its tail unit off).
`timescale 1ns / 1ps
module pll_ctrl (
    input  logic        ref_clk,    // REF after ref_buf; the logic runs on its FALL
    input  logic        rst_n,      // asynchronous reset, active low (registers to defaults too)
    input  logic        early,      // detector (SR latch q): 1 = DIV edge before REF edge (DCO fast)
    input  logic        cnt_clk,    // the divider's /4 tap, 1.0 GHz when locked (band counter)
    input  logic        reg_we,     // synchronous register port, sampled on ref_clk fall
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic [6:0]  coarse,     // binary band code
    output logic [63:0] fine,       // thermometer lines, code n = fine[n-1:0] high
    output logic        div_rst,    // divider restart, high = held; released on ref_clk fall (DR-3)
    output logic [2:0]  div_sel,    // divider stages 0..2 reset to q = 1 (first DIV edge -1, -2, +4 DCO cycles)
    output logic        clk_en,     // fabric clock enable
    output logic        lock,
    output logic        lol         // loss of lock (sticky until lol_clear or CTRL.restart)
);
    // ---------------------------------------------------------------- registers
    logic        enable, preset_mode, clk_en_force, restart, lol_clear, coarse_raises;
    logic [3:0]  beta_acq, beta_trk, spread_lim;
    logic [7:0]  alpha_acq, alpha_trk, run_half, chk_tol;
    logic [4:0]  gear_rev;
    logic [6:0]  preset_coarse;
    logic [5:0]  preset_fine, ho_lo, ho_hi, settle;
    logic [15:0] bias_wait, win_short, win_long, ratio, kf_inv, acq_timeout;
    logic        chk_en, learn_en, step_f_we, step_s_we, ho_off;
    logic [13:0] step_wdata;

    // ---------------------------------------------------------------- internal nets
    logic [2:0]  state;
    logic [3:0]  fail_code;
    logic        clk_en_q, abort;
    logic [13:0] step_f, step_s;
    logic [1:0]  learned;
    logic [15:0] n_handover, n_search;
    logic [5:0]  code;
    logic [13:0] integral;
    logic        tracking, running, sign;
    logic        f_hold, f_load;
    logic [6:0]  f_coarse;
    logic [13:0] f_acc;
    logic        bs_start, bs_busy, bs_done, bs_cnt_start;
    logic [3:0]  bs_fail;
    logic [6:0]  bs_coarse_try, bs_band;
    logic [13:0] bs_fine_pred, bs_step_est;
    logic signed [15:0] bs_other_pred;
    logic        bs_other_faster;
    logic [15:0] bs_cnt_win;
    logic        chk_start, cnt_busy, cnt_done, cnt_err;
    logic [19:0] count, target;
    logic        ld_restart, win_done, win_ok, run_long, rail;
    logic [13:0] avg;

    // the REF-fall domain's reset: asserted with rst_n, released on the second REF fall
    logic        rst_ref_n;
    sync2 u_rst (.clk_n(ref_clk), .rst_n, .d(1'b1), .q(rst_ref_n));

    regs u_regs (
        .ref_clk, .rst_n, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
        .state, .fail_code, .lol, .lock, .clk_en, .coarse, .code, .integral,
        .last_count(count), .last_target(target), .step_f, .step_s, .learned, .n_handover,
        .n_search,
        .enable, .preset_mode, .clk_en_force, .restart, .lol_clear, .coarse_raises,
        .beta_acq, .alpha_acq, .beta_trk, .alpha_trk, .gear_rev, .preset_coarse, .preset_fine,
        .bias_wait, .win_short, .win_long, .ratio, .kf_inv, .acq_timeout, .spread_lim,
        .run_half, .ho_lo, .ho_hi, .ho_off, .chk_tol, .settle, .chk_en, .learn_en, .step_f_we,
        .step_s_we, .step_wdata);

    seq u_seq (
        .ref_clk, .rst_n(rst_ref_n), .enable, .preset_mode, .restart, .lol_clear, .coarse_raises,
        .learn_en, .chk_en, .preset_coarse, .preset_fine, .bias_wait, .acq_timeout, .ho_lo,
        .ho_hi, .ho_off, .chk_tol, .step_f_we, .step_s_we, .step_wdata,
        .bs_start, .bs_done, .bs_fail, .bs_coarse_try, .bs_band, .bs_fine_pred, .bs_step_est,
        .bs_other_pred, .bs_other_faster,
        .chk_start, .cnt_busy, .cnt_done, .cnt_err, .count, .target,
        .f_hold, .f_load, .f_coarse, .f_acc, .coarse, .integral, .tracking,
        .ld_restart, .win_done, .win_ok, .avg, .run_long, .rail,
        .state, .fail_code, .lock, .lol, .clk_en_q, .div_rst, .abort, .step_f, .step_s,
        .learned, .n_handover, .n_search);

    band_search u_bs (
        .ref_clk, .rst_n(rst_ref_n), .start(bs_start), .abort, .coarse_raises, .settle, .win_short,
        .win_long, .kf_inv,
        .cnt_start(bs_cnt_start), .cnt_win(bs_cnt_win), .cnt_done, .cnt_err, .count, .target,
        .coarse_try(bs_coarse_try), .busy(bs_busy), .done(bs_done), .fail_code(bs_fail),
        .band(bs_band), .fine_pred(bs_fine_pred), .step_est(bs_step_est),
        .other_pred(bs_other_pred), .other_faster(bs_other_faster));

    // the counter serves the search in SEARCH and TRACK's check otherwise (never both)
    band_counter #(.NR(4), .NS(16)) u_cnt (
        .ref_clk, .rst_n(rst_ref_n), .cnt_clk, .start(bs_cnt_start | chk_start), .abort,
        .win(state == 3'd2 ? bs_cnt_win : win_long), .ratio,
        .busy(cnt_busy), .done(cnt_done), .err(cnt_err), .count, .target);

    // FINE_SLOWS = 0: a higher fine code raises the frequency on this DCO (measured by the loop
    // bench's open-loop runs, tb/loop.py presets)
    pi_filter #(.FRAC(8), .FINE_SLOWS(1'b0)) u_pi (
        .ref_clk, .rst_n(rst_ref_n), .early, .preset_mode(f_hold), .preset_coarse(f_coarse),
        .preset_fine(f_acc[13:8]), .preset_frac(f_acc[7:0]), .load(f_load),
        .beta_acq, .beta_trk, .alpha_acq, .alpha_trk, .gear_rev,
        .coarse, .code, .integral, .tracking, .running, .sign);

    lock_det #(.FRAC(8)) u_ld (
        .ref_clk, .rst_n(rst_ref_n), .restart(ld_restart), .integral, .sign, .spread_lim, .run_half,
        .win_done, .win_ok, .avg, .run_long, .rail);

    therm_dec u_th (.code, .fine);

    assign clk_en = clk_en_q | clk_en_force;
    assign div_sel = 3'b000;       // the restart landing (DR-25) is not built yet
endmodule
