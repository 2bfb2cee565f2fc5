// pll_ctrl: the PLL's product logic, top level (synthesisable; Yosys read_slang, Icarus).
//
//   regs ──> seq ──> pi_filter ──> therm_dec ──> fine[63:0]
//             │  ╲──> coarse[6:0], div_rst, div_sel, clk_en, lock, lol
//             ├──> band_search ──> band_counter (cnt_clk: ripple bits, handshake to REF)
//             ├──> gain_cal (the measured fine gain: KF_INV and the gains in use, DR-28)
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
    output logic [2:0]  div_sel,    // divider stages 0..2 reset to q = 1 (first DIV edge -1, -2, +4 DCO cycles); changes only while div_rst is high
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
    logic        preset_mode_nx, gain_cal_off;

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
    // the measured gain (gain_cal) and what is in use
    logic        cal_start, cal_done, cal_ok, use_meas;
    logic [11:0] cal_dc;
    logic [5:0]  cal_df;
    logic signed [13:0] cal_d_found, cal_d_other;
    logic [12:0] cal_d_pair;
    logic [15:0] cal_kf;
    logic [3:0]  cal_ba, cal_bt, ba_use, bt_use;
    logic [7:0]  cal_aa, cal_at, aa_use, at_use;
    logic [13:0] cal_step_est;
    logic signed [15:0] cal_pred_found, cal_pred_other;
    logic [15:0] kf_inv_use;
    logic [2:0]  land_idx;

    // the REF-fall domain's reset: asserted with rst_n, released on the second REF fall
    logic        rst_ref_n;
    sync2 u_rst (.clk_n(ref_clk), .rst_n, .d(1'b1), .q(rst_ref_n));

    regs u_regs (
        .ref_clk, .rst_n, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
        .state, .fail_code, .lol, .lock, .clk_en, .coarse, .code, .integral,
        .last_count(count), .last_target(target), .step_f, .step_s, .learned, .n_handover,
        .n_search, .kf_inv_use, .gacq_use({aa_use, 4'd0, ba_use}),
        .gtrk_use({at_use, 4'd0, bt_use}), .land_idx, .gain_meas(cal_ok), .gain_dc(cal_dc),
        .enable, .preset_mode, .preset_mode_nx, .gain_cal_off, .clk_en_force, .restart, .lol_clear, .coarse_raises,
        .beta_acq, .alpha_acq, .beta_trk, .alpha_trk, .gear_rev, .preset_coarse, .preset_fine,
        .bias_wait, .win_short, .win_long, .ratio, .kf_inv, .acq_timeout, .spread_lim,
        .run_half, .ho_lo, .ho_hi, .ho_off, .chk_tol, .settle, .chk_en, .learn_en, .step_f_we,
        .step_s_we, .step_wdata);

    seq u_seq (
        .ref_clk, .rst_n(rst_ref_n), .enable, .preset_mode, .preset_mode_nx, .gain_cal_off, .restart,
        .lol_clear, .coarse_raises,
        .learn_en, .chk_en, .preset_coarse, .preset_fine, .bias_wait, .acq_timeout, .ho_lo,
        .ho_hi, .ho_off, .chk_tol, .settle, .step_f_we, .step_s_we, .step_wdata,
        .bs_start, .bs_done, .bs_fail, .bs_coarse_try, .bs_band, .bs_fine_pred, .bs_step_est,
        .bs_other_pred, .bs_other_faster,
        .chk_start, .cnt_busy, .cnt_done, .cnt_err, .count, .target,
        .f_hold, .f_load, .f_coarse, .f_acc, .coarse, .integral, .tracking, .sign,
        .cal_start, .cal_dc, .cal_df, .cal_d_found, .cal_d_other, .cal_d_pair, .cal_done,
        .cal_ok, .cal_pred_found, .cal_pred_other, .cal_step_est,
        .ld_restart, .win_done, .win_ok, .avg, .run_long, .rail,
        .state, .fail_code, .lock, .lol, .clk_en_q, .div_rst, .div_sel, .land_idx, .abort,
        .step_f, .step_s,
        .learned, .n_handover, .n_search);

    band_search u_bs (
        .ref_clk, .rst_n(rst_ref_n), .start(bs_start), .abort, .coarse_raises, .settle, .win_short,
        .win_long, .kf_inv(kf_inv_use),
        .cnt_start(bs_cnt_start), .cnt_win(bs_cnt_win), .cnt_done, .cnt_err, .count, .target,
        .coarse_try(bs_coarse_try), .busy(bs_busy), .done(bs_done), .fail_code(bs_fail),
        .band(bs_band), .fine_pred(bs_fine_pred), .step_est(bs_step_est),
        .other_pred(bs_other_pred), .other_faster(bs_other_faster));

    // the counter serves the search in SEARCH and TRACK's check otherwise (never both)
    // the fine gain measured after each search scales the gains and KF_INV; the registers
    // serve before it, in preset mode and with CTRL.gain_cal_off
    gain_cal u_cal (
        .ref_clk, .rst_n(rst_ref_n), .start(cal_start), .dc(cal_dc), .df(cal_df), .kf_base(kf_inv),
        .ba(beta_acq), .bt(beta_trk), .aa(alpha_acq), .at(alpha_trk), .d_found(cal_d_found),
        .d_other(cal_d_other), .d_pair(cal_d_pair), .done(cal_done), .ok(cal_ok), .kf_m(cal_kf),
        .ba_s(cal_ba), .bt_s(cal_bt), .aa_s(cal_aa), .at_s(cal_at), .pred_found(cal_pred_found),
        .pred_other(cal_pred_other), .step_est(cal_step_est));
    assign use_meas   = cal_ok && !gain_cal_off && !preset_mode;
    assign kf_inv_use = use_meas ? cal_kf : kf_inv;
    assign ba_use     = use_meas ? cal_ba : beta_acq;
    assign aa_use     = use_meas ? cal_aa : alpha_acq;
    assign bt_use     = use_meas ? cal_bt : beta_trk;
    assign at_use     = use_meas ? cal_at : alpha_trk;

    band_counter #(.NR(4), .NS(16)) u_cnt (
        .ref_clk, .rst_n(rst_ref_n), .cnt_clk, .start(bs_cnt_start | chk_start), .abort,
        .win(state == 3'd2 ? bs_cnt_win : win_long), .ratio,
        .busy(cnt_busy), .done(cnt_done), .err(cnt_err), .count, .target);

    // FINE_SLOWS = 0: a higher fine code raises the frequency on this DCO (measured by the loop
    // bench's open-loop runs, tb/loop.py presets)
    pi_filter #(.FRAC(8), .FINE_SLOWS(1'b0)) u_pi (
        .ref_clk, .rst_n(rst_ref_n), .early, .preset_mode(f_hold), .preset_coarse(f_coarse),
        .preset_fine(f_acc[13:8]), .preset_frac(f_acc[7:0]), .load(f_load),
        .beta_acq(ba_use), .beta_trk(bt_use), .alpha_acq(aa_use), .alpha_trk(at_use), .gear_rev,
        .coarse, .code, .integral, .tracking, .running, .sign);

    lock_det #(.FRAC(8)) u_ld (
        .ref_clk, .rst_n(rst_ref_n), .restart(ld_restart), .integral, .sign, .spread_lim, .run_half,
        .win_done, .win_ok, .avg, .run_long, .rail);

    therm_dec u_th (.code, .fine);

    assign clk_en = clk_en_q | clk_en_force;
endmodule
