// seq: the PLL's start-up sequencer, band handover and loss-of-lock rules (REF-fall domain).
//
//   RESET (0)     codes: PRESET in preset mode (the divider runs), else band 64, fine 32 with
//                 the divider held. Leaves when CTRL.enable is set: to ACQUIRE in preset mode,
//                 else to BIAS_WAIT.
//   BIAS_WAIT (1) BIAS_WAIT REF cycles for the DCO's bias; then the divider runs and SEARCH.
//   SEARCH (2)    band_search; a band not found ends in FAIL with its code (1 above every band,
//                 2 below, 4 no counter clock).
//   FINE (3)      sub-steps, the divider running:
//                 gain count (DR-28): the found band counted at a second fine code (0 below a
//                   predicted code of 32, else 63) in a long window (band_counter, WIN_LONG),
//                   against its fine-32 count from the search; gain_cal derives KF_INV and the
//                   scaled gains, and both counted bands' codes and the pair's step again from
//                   the search's counts (about 55 REF cycles); containment is judged again on
//                   them (the other band when its code lies further inside 0..63; FAIL with
//                   code 1 or 2 when neither holds the target); all skipped with
//                   CTRL.gain_cal_off;
//                 landing (DR-3, DR-25): three short restarts of the divider (held one REF
//                   cycle, released on a REF fall) with reset states n of div_sel, a binary
//                   search over n = 0..7 (the first DIV edge n - 3 DCO cycles from index 3's):
//                   the filter's one `early` flop takes the decision on the first DIV edge
//                   (1: DIV before REF, a later edge, a higher n); the index kept is the lowest
//                   one found late (0 if all are, 7 if none is);
//                   the trials run at the code predicted;
//                 then the divider held one REF cycle at that index and released on a REF fall
//                   into ACQUIRE: its first DIV edge at the next REF rise.
//   ACQUIRE (4)   the filter runs from the predicted code in the acquisition gear (loaded at the
//                 first REF fall after the release, with the decision on the first DIV edge).
//                 Leaves at the gear shift (pi_filter's reversal count): to LEARN after a
//                 search, else TRACK. ACQ_TIMEOUT cycles without it: one new search, then FAIL
//                 code 3 (in preset mode FAIL at once). No loss-of-lock rule is armed (DR-3).
//   LEARN (7)     before clk_en, each neighbour pair's step in fine units, measured by the loop
//                 itself (DR-12): settle in band b (a lock_det window within its limits: mean
//                 I_b); for the faster, then the slower neighbour, if the counted estimate puts
//                 the target inside that band's handover thresholds: switch to it with the
//                 integrator moved by the estimate (a band that does not reach the target,
//                 the integrator at a rail with one sign held past the run limit, is left at
//                 once, as at ACQ_TIMEOUT), re-lock (a good window: mean I_n), store
//                 |I_n - I_b|, and switch back by the measured step (TRACK's first window judges
//                 the return). A neighbour that cannot hold the target (the bands overlap by a
//                 fraction of a step) keeps the counted estimate, taken again here from the
//                 locked code (I_b against the other counted band's predicted code: one long
//                 count's error), until a handover to it measures it.
//   TRACK (5)     the loss-of-lock rules are armed here only (DR-3, DR-15): lock rises at the
//                 first good 256-cycle window and drops, raising lol (sticky), on a bad window
//                 (spread over the limit), a run of equal signs over the limit, or the
//                 integrator at a rail. clk_en rises with the first lock and stays while the
//                 loop tracks. The counter check (long window, back to back): |count - target|
//                 over CHECK.tol (half a coarse step) raises lol, gates the fabric clock off,
//                 then searches again. Band handover (DR-5): the integrator at or below the
//                 lower threshold moves the band to the slower neighbour and the integrator up
//                 by that pair's step (at or above the upper: faster, down), in the acquisition
//                 gear; no second handover until a good window has relearnt that pair's step
//                 from the settled integrator (DR-12). The run and window rules wait for it
//                 (within ACQ_TIMEOUT cycles; past that lock drops).
//   FAIL (6)      calibration cannot succeed; codes held, fail_code kept; leaves by
//                 CTRL.restart or enable low. Never a hang: every wait above is counted.
// CTRL.restart (a new search) and enable low return to RESET from any state, clk_en off.
// div_rst leaves one flop (DR-22); in RESET it follows preset mode from the REF fall that writes
// it (the loop deck's divider runs from there), so a restart in preset mode never pulses it.
// div_sel changes only at a REF fall that leaves div_rst high.
`timescale 1ns / 1ps
module seq (
    input  logic        ref_clk,
    input  logic        rst_n,
    // registers
    input  logic        enable,
    input  logic        preset_mode,
    input  logic        preset_mode_nx,
    input  logic        gain_cal_off,
    input  logic        restart,
    input  logic        lol_clear,
    input  logic        coarse_raises,
    input  logic        learn_en,
    input  logic        chk_en,
    input  logic [6:0]  preset_coarse,
    input  logic [5:0]  preset_fine,
    input  logic [15:0] bias_wait,
    input  logic [15:0] acq_timeout,
    input  logic [5:0]  ho_lo,
    input  logic [5:0]  ho_hi,
    input  logic        ho_off,
    input  logic [7:0]  chk_tol,
    input  logic [5:0]  settle,
    input  logic        step_f_we,
    input  logic        step_s_we,
    input  logic [13:0] step_wdata,
    // band_search
    output logic        bs_start,
    input  logic        bs_done,
    input  logic [3:0]  bs_fail,
    input  logic [6:0]  bs_coarse_try,
    input  logic [6:0]  bs_band,
    input  logic [13:0] bs_fine_pred,
    input  logic [13:0] bs_step_est,
    input  logic signed [15:0] bs_other_pred,
    input  logic        bs_other_faster,
    // band_counter (TRACK's check)
    output logic        chk_start,
    input  logic        cnt_busy,
    input  logic        cnt_done,
    input  logic        cnt_err,
    input  logic [19:0] count,
    input  logic [19:0] target,
    // pi_filter
    output logic        f_hold,
    output logic        f_load,
    output logic [6:0]  f_coarse,
    output logic [13:0] f_acc,          // 6.8: preset_fine and preset_frac of the filter
    input  logic [6:0]  coarse,         // the filter's band
    input  logic [13:0] integral,
    input  logic        tracking,
    input  logic        sign,           // the filter's one flop on `early`
    // gain_cal
    output logic        cal_start,
    output logic [11:0] cal_dc,
    output logic [5:0]  cal_df,
    output logic signed [13:0] cal_d_found,
    output logic signed [13:0] cal_d_other,
    output logic [12:0] cal_d_pair,
    input  logic        cal_done,
    input  logic        cal_ok,
    input  logic signed [15:0] cal_pred_found,
    input  logic signed [15:0] cal_pred_other,
    input  logic [13:0] cal_step_est,
    // lock_det
    output logic        ld_restart,
    input  logic        win_done,
    input  logic        win_ok,
    input  logic [13:0] avg,
    input  logic        run_long,
    input  logic        rail,
    // outputs
    output logic [2:0]  state,
    output logic [3:0]  fail_code,
    output logic        lock,
    output logic        lol,
    output logic        clk_en_q,
    output logic        div_rst,
    output logic [2:0]  div_sel,
    output logic [2:0]  land_idx,
    output logic        abort,
    output logic [13:0] step_f,
    output logic [13:0] step_s,
    output logic [1:0]  learned,        // [0] step_f measured, [1] step_s measured
    output logic [15:0] n_handover,
    output logic [15:0] n_search
);
    localparam logic [2:0] S_RESET = 3'd0, S_BIAS = 3'd1, S_SEARCH = 3'd2, S_FINE = 3'd3,
                           S_ACQ = 3'd4, S_TRACK = 3'd5, S_FAIL = 3'd6, S_LEARN = 3'd7;
    localparam logic [1:0] L_B = 2'd0, L_TRY = 2'd1, L_N = 2'd2, L_BK = 2'd3;
    localparam logic [2:0] F_SETTLE = 3'd0, F_CNT = 3'd1, F_CAL = 3'd2, F_REL = 3'd3,
                           F_SMP = 3'd4, F_DEC = 3'd5, F_FIN = 3'd6;

    logic [2:0]  st;
    logic [15:0] cnt;
    logic        divrst_q, retry, pm_run, load_q, restart_q, chk_pend, ho_pend, ho_dir, ldir;
    logic [1:0]  lsub;
    logic [6:0]  p_coarse, band_b;
    logic [13:0] p_acc, i_b, i_pre;
    // FINE's sub-steps: the gain count and the restart landing
    logic [2:0]  fs, sel_q, n_try, land_q;
    logic [3:0]  lo, hi;
    logic [1:0]  ntrial;
    logic        found2, f2_hi, cal_pend, oth_f;
    logic [19:0] c_last, c_prev, c_f2, tgt_q;
    logic signed [15:0] o_pred;

    // div_sel of landing index n: first DIV edge n - 3 DCO cycles from index 3 (div_sel 000);
    // stage 0 -1, stage 1 -2, stage 2 +4
    function automatic logic [2:0] sel_of(input logic [2:0] n);
        case (n)
            3'd0: return 3'b011;  3'd1: return 3'b010;  3'd2: return 3'b001;  3'd3: return 3'b000;
            3'd4: return 3'b111;  3'd5: return 3'b110;  3'd6: return 3'b101;  default: return 3'b100;
        endcase
    endfunction
    function automatic logic signed [13:0] sat14(input logic signed [20:0] v);
        return (v > 21'sd8191) ? 14'sd8191 : (v < -21'sd8192) ? -14'sd8192 : v[13:0];
    endfunction

    // gain_cal's operands, from the search's two long counts (found2: the band found is the
    // second one counted) and the count at the second fine code
    wire [19:0] c_found = found2 ? c_last : c_prev;
    wire [19:0] c_other = found2 ? c_prev : c_last;
    wire signed [20:0] dcs = f2_hi ? $signed({1'b0, c_f2}) - $signed({1'b0, c_found})
                                   : $signed({1'b0, c_found}) - $signed({1'b0, c_f2});
    wire signed [20:0] dpr = $signed({1'b0, c_found}) - $signed({1'b0, c_other});
    assign cal_dc      = (dcs < 0) ? 12'd0 : (dcs > 21'sd4095) ? 12'hfff : dcs[11:0];
    assign cal_df      = f2_hi ? 6'd31 : 6'd32;
    assign cal_d_found = sat14($signed({1'b0, tgt_q}) - $signed({1'b0, c_found}));
    assign cal_d_other = sat14($signed({1'b0, tgt_q}) - $signed({1'b0, c_other}));
    assign cal_d_pair  = (dpr > 21'sd8191 || dpr < -21'sd8191) ? 13'h1fff
                                                               : (dpr < 0 ? -dpr[12:0] : dpr[12:0]);
    // containment again with the measured gain (band_search's rule): the band whose code lies
    // furthest inside 0..63 of the two counted; neither: the target is outside every band
    function automatic logic signed [15:0] margin(input logic signed [15:0] p);
        return (p < 16'sd16128 - p) ? p : 16'sd16128 - p;
    endfunction
    wire signed [15:0] m_fd = margin(cal_pred_found);
    wire signed [15:0] m_ot = margin(cal_pred_other);
    wire        to_other = (m_ot > m_fd);
    wire signed [15:0] p_best = to_other ? cal_pred_other : cal_pred_found;
    wire [6:0]  c_oth = (oth_f ^ coarse_raises) ? p_coarse - 7'd1 : p_coarse + 7'd1;

    // the landing's next trial and its result
    wire        late   = !sign;                       // DIV after REF: the edge is late
    wire [3:0]  lo_nx  = late ? lo : {1'b0, n_try} + 4'd1;
    wire [3:0]  hi_nx  = late ? {1'b0, n_try} : hi;
    wire [3:0]  mid_nx = (lo_nx + hi_nx) >> 1;
    wire [2:0]  fin_nx = (lo_nx > 4'd7) ? 3'd7 : lo_nx[2:0];

    // neighbours of the current band
    wire       has_f = coarse_raises ? (coarse != 7'd127) : (coarse != 7'd0);
    wire       has_s = coarse_raises ? (coarse != 7'd0) : (coarse != 7'd127);
    wire [6:0] c_f   = coarse_raises ? coarse + 7'd1 : coarse - 7'd1;
    wire [6:0] c_s   = coarse_raises ? coarse - 7'd1 : coarse + 7'd1;

    function automatic logic [13:0] clamp(input logic signed [15:0] v);
        return (v < 0) ? 14'd0 : (v > 16'sd16383) ? 14'h3fff : v[13:0];
    endfunction
    function automatic logic [13:0] absdiff(input logic [13:0] a, input logic [13:0] b);
        return (a > b) ? a - b : b - a;
    endfunction
    function automatic logic in_span(input logic signed [15:0] v, input logic [5:0] lo,
                                    input logic [5:0] hi);
        return (v >= $signed({2'b00, lo, 8'd0})) && (v <= $signed({2'b00, hi, 8'd0}));
    endfunction

    wire signed [15:0] i_up_f = $signed({2'b00, i_b}) - $signed({2'b00, step_f});  // in band_f
    wire signed [15:0] i_up_s = $signed({2'b00, i_b}) + $signed({2'b00, step_s});  // in band_s
    wire signed [15:0] h_f    = $signed({2'b00, integral}) - $signed({2'b00, step_f});
    wire signed [15:0] h_s    = $signed({2'b00, integral}) + $signed({2'b00, step_s});
    wire signed [20:0] cdiff  = $signed({1'b0, count}) - $signed({1'b0, target});
    wire               chk_bad = cnt_err || (cdiff > $signed({13'd0, chk_tol}))
                                         || (cdiff < -$signed({13'd0, chk_tol}));
    wire               wd = win_done && !load_q;        // a window not cut by a reload
    wire               go_reset = !enable || restart;
    wire               timeout = (cnt >= acq_timeout);

    // the filter's codes while held (and what it loads): a mux for RESET and SEARCH, else
    // the registered values that the sequencer sets
    always_comb begin
        if (st == S_RESET) begin
            f_coarse = preset_mode ? preset_coarse : 7'd64;
            f_acc    = preset_mode ? {preset_fine, 8'd0} : {6'd32, 8'd0};
        end else if (st == S_SEARCH) begin
            f_coarse = bs_coarse_try;
            f_acc    = {6'd32, 8'd0};
        end else begin
            f_coarse = p_coarse;
            f_acc    = p_acc;
        end
    end
    // the filter runs in ACQUIRE, LEARN and TRACK, and from the first REF fall out of RESET in
    // preset mode (as the loop deck's first cycle)
    // (and for the one REF fall of a landing trial at which it takes the detector's decision)
    assign f_hold  = !(st == S_ACQ || st == S_LEARN || st == S_TRACK ||
                       (st == S_RESET && enable && preset_mode && !restart) ||
                       (st == S_FINE && fs == F_SMP));
    assign f_load  = load_q;
    // one flop each (DR-22)
    assign div_rst  = divrst_q;
    assign div_sel  = sel_q;
    assign land_idx = land_q;
    assign state   = st;
    assign abort   = go_reset;

    task automatic jump(input logic [6:0] c, input logic signed [15:0] i);
        p_coarse   <= c;
        p_acc      <= clamp(i);
        load_q     <= 1'b1;
        ld_restart <= 1'b1;
        cnt        <= '0;
    endtask

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            st <= S_RESET; cnt <= '0; divrst_q <= 1'b1; retry <= 1'b0; pm_run <= 1'b0;
            load_q <= 1'b0; restart_q <= 1'b0; chk_pend <= 1'b0; ho_pend <= 1'b0; ho_dir <= 1'b0;
            ldir <= 1'b0; lsub <= L_B; p_coarse <= 7'd64; band_b <= 7'd64; p_acc <= {6'd32, 8'd0};
            i_b <= '0; i_pre <= '0; fail_code <= '0; lock <= 1'b0; lol <= 1'b0; clk_en_q <= 1'b0;
            step_f <= '0; step_s <= '0; learned <= '0; n_handover <= '0; n_search <= '0;
            bs_start <= 1'b0; chk_start <= 1'b0; ld_restart <= 1'b0;
            fs <= F_SETTLE; sel_q <= 3'b000; n_try <= 3'd4; land_q <= 3'd3; lo <= '0; hi <= 4'd8;
            ntrial <= '0; found2 <= 1'b0; f2_hi <= 1'b0; oth_f <= 1'b0; cal_pend <= 1'b0;
            c_last <= '0; c_prev <= '0; c_f2 <= '0; tgt_q <= '0; o_pred <= '0; cal_start <= 1'b0;
        end else begin
            cal_start  <= 1'b0;
            if (cal_done) cal_pend <= 1'b0;
            bs_start   <= 1'b0;
            chk_start  <= 1'b0;
            load_q     <= 1'b0;
            ld_restart <= 1'b0;
            if (lol_clear) lol <= 1'b0;
            if (step_f_we) begin step_f <= step_wdata; learned[0] <= 1'b0; end
            if (step_s_we) begin step_s <= step_wdata; learned[1] <= 1'b0; end
            if (cnt != 16'hffff) cnt <= cnt + 16'd1;

            if (go_reset) begin
                // the divider held, or running on in preset mode (no pulse on a restart there)
                st <= S_RESET; lock <= 1'b0; clk_en_q <= 1'b0; divrst_q <= !preset_mode_nx;
                if (!preset_mode_nx) sel_q <= 3'b000;
                chk_pend <= 1'b0; ho_pend <= 1'b0;
                if (restart) lol <= 1'b0;
            end else begin
                case (st)
                    S_RESET: begin
                        lock <= 1'b0; clk_en_q <= 1'b0; cnt <= '0; fail_code <= '0;
                        if (preset_mode) begin
                            st <= S_ACQ; pm_run <= 1'b1; retry <= 1'b1; divrst_q <= 1'b0;
                            p_coarse <= preset_coarse; p_acc <= {preset_fine, 8'd0};
                        end else begin
                            st <= S_BIAS; pm_run <= 1'b0; retry <= 1'b0; divrst_q <= 1'b1;
                            sel_q <= 3'b000;
                        end
                    end
                    S_BIAS: if (cnt >= bias_wait) begin
                        st <= S_SEARCH; bs_start <= 1'b1; divrst_q <= 1'b0;
                        n_search <= n_search + 16'd1;
                    end
                    S_SEARCH: begin
                        // the search's counts: its last two are the long pair's
                        if (cnt_done) begin
                            c_prev <= c_last; c_last <= count; tgt_q <= target;
                        end
                        if (bs_done) begin
                            if (bs_fail != 4'd0) begin
                                st <= S_FAIL; fail_code <= bs_fail;
                            end else begin
                                st <= S_FINE; cnt <= '0;
                                p_coarse <= bs_band;
                                found2 <= (bs_band == bs_coarse_try);
                                f2_hi <= (bs_fine_pred >= 14'd8192);
                                step_f <= bs_step_est; step_s <= bs_step_est; learned <= 2'b00;
                                o_pred <= bs_other_pred; oth_f <= bs_other_faster;
                                if (gain_cal_off) begin
                                    // no gain count: the landing at once, at the code found
                                    p_acc <= bs_fine_pred; fs <= F_REL; divrst_q <= 1'b1;
                                    n_try <= 3'd4; sel_q <= sel_of(3'd4); lo <= '0; hi <= 4'd8;
                                    ntrial <= '0;
                                end else begin
                                    p_acc <= (bs_fine_pred >= 14'd8192) ? {6'd63, 8'd0} : 14'd0;
                                    fs <= F_SETTLE;
                                end
                            end
                        end
                    end
                    S_FINE: case (fs)
                        F_SETTLE: if (cnt >= {10'd0, settle}) begin
                            chk_start <= 1'b1; fs <= F_CNT;
                        end
                        F_CNT: if (cnt_done) begin
                            if (cnt_err) begin
                                st <= S_FAIL; fail_code <= 4'd4;
                            end else begin
                                c_f2 <= count; fs <= F_CAL;
                                cal_start <= 1'b1; cal_pend <= 1'b1;
                                p_acc <= bs_fine_pred;
                            end
                        end
                        // the gains and the code from the measured gain, then the landing at
                        // that code, so that the final restart follows the last trial at once
                        F_CAL: if (!cal_pend) begin
                            if (cal_ok) begin
                                step_f <= cal_step_est; step_s <= cal_step_est;
                                p_acc  <= clamp(p_best);
                                o_pred <= to_other ? cal_pred_found : cal_pred_other;
                                if (to_other) begin
                                    p_coarse <= c_oth; oth_f <= !oth_f;
                                end
                            end
                            if (cal_ok && (to_other ? m_ot : m_fd) < 0) begin
                                st <= S_FAIL; fail_code <= (p_best > 16'sd16128) ? 4'd1 : 4'd2;
                            end else begin
                                // the first trial: index 4, the divider held from this fall
                                fs <= F_REL; divrst_q <= 1'b1; n_try <= 3'd4; sel_q <= sel_of(3'd4);
                                lo <= '0; hi <= 4'd8; ntrial <= '0;
                            end
                        end
                        F_REL: begin
                            divrst_q <= 1'b0; load_q <= 1'b1; fs <= F_SMP;   // released
                        end
                        F_SMP: fs <= F_DEC;      // the filter takes the decision at this fall
                        F_DEC: begin             // ... and the sequencer reads it at this one
                            lo <= lo_nx; hi <= hi_nx; ntrial <= ntrial + 2'd1;
                            divrst_q <= 1'b1;
                            if (ntrial != 2'd2) begin
                                n_try <= mid_nx[2:0]; sel_q <= sel_of(mid_nx[2:0]); fs <= F_REL;
                            end else begin
                                land_q <= fin_nx; sel_q <= sel_of(fin_nx); fs <= F_FIN;
                            end
                        end
                        F_FIN: begin
                            st <= S_ACQ; cnt <= '0; divrst_q <= 1'b0;    // released on this fall
                        end
                        default: fs <= F_SETTLE;
                    endcase
                    S_ACQ: begin
                        if (tracking) begin
                            ld_restart <= 1'b1; cnt <= '0;
                            if (learn_en && !pm_run) begin
                                st <= S_LEARN; lsub <= L_B; ldir <= 1'b0; band_b <= coarse;
                            end else begin
                                st <= S_TRACK;
                            end
                        end else if (timeout) begin
                            if (!pm_run && !retry) begin
                                st <= S_SEARCH; bs_start <= 1'b1; retry <= 1'b1;
                                n_search <= n_search + 16'd1;
                            end else begin
                                st <= S_FAIL; fail_code <= 4'd3;
                            end
                        end
                    end
                    S_LEARN: begin
                        case (lsub)
                            L_B: if (wd && win_ok) begin
                                // the counted estimate again, now from the locked code: the
                                // other counted band's predicted code against I_b (one count's
                                // error); both directions take it until one is measured
                                i_b <= avg; lsub <= L_TRY;
                                step_f <= clamp(oth_f ? $signed({2'b00, avg}) - o_pred
                                                      : o_pred - $signed({2'b00, avg}));
                                step_s <= clamp(oth_f ? $signed({2'b00, avg}) - o_pred
                                                      : o_pred - $signed({2'b00, avg}));
                            end else if (timeout) begin
                                st <= S_TRACK; ld_restart <= 1'b1; cnt <= '0;
                            end
                            L_TRY: begin
                                if (!ldir) begin
                                    if (has_f && in_span(i_up_f, ho_lo, ho_hi)) begin
                                        jump(c_f, i_up_f); lsub <= L_N;
                                    end else ldir <= 1'b1;
                                end else begin
                                    if (has_s && in_span(i_up_s, ho_lo, ho_hi)) begin
                                        jump(c_s, i_up_s); lsub <= L_N;
                                    end else begin
                                        st <= S_TRACK; ld_restart <= 1'b1; cnt <= '0;
                                    end
                                end
                            end
                            L_N: if (wd && win_ok) begin
                                if (!ldir) begin
                                    step_f <= absdiff(avg, i_b); learned[0] <= 1'b1;
                                    jump(band_b, $signed({2'b00, avg}) + $signed({2'b00, absdiff(avg, i_b)}));
                                end else begin
                                    step_s <= absdiff(avg, i_b); learned[1] <= 1'b1;
                                    jump(band_b, $signed({2'b00, avg}) - $signed({2'b00, absdiff(avg, i_b)}));
                                end
                                lsub <= L_BK;
                            end else if (timeout || (rail && run_long)) begin
                                // not held: the timeout, or the integrator at a rail while
                                // the detector keeps one sign (the band does not reach the
                                // target): back to b at once
                                jump(band_b, $signed({2'b00, i_b})); lsub <= L_BK;
                            end
                            // back in b (the reload lands at this fall): the other
                            // neighbour next, from I_b, without waiting for b to settle again
                            // (TRACK's first window judges the return); or TRACK
                            L_BK: begin
                                if (!ldir) begin
                                    ldir <= 1'b1; lsub <= L_TRY;
                                end else begin
                                    st <= S_TRACK; ld_restart <= 1'b1; cnt <= '0;
                                end
                            end
                        endcase
                    end
                    S_TRACK: begin
                        // ---- the counter check: back-to-back long windows ----
                        if (chk_en && !pm_run && !chk_pend && !cnt_busy) begin
                            chk_start <= 1'b1; chk_pend <= 1'b1;
                        end
                        if (chk_pend && cnt_done) begin
                            chk_pend <= 1'b0;
                            if (chk_bad) begin          // fabric clock off now, search next
                                lol <= 1'b1; lock <= 1'b0; clk_en_q <= 1'b0; ho_pend <= 1'b0;
                                st <= S_SEARCH; bs_start <= 1'b1; retry <= 1'b0;
                                n_search <= n_search + 16'd1;
                            end
                        end
                        // ---- handover and its relearning ----
                        if (!(chk_pend && cnt_done && chk_bad)) begin
                            if (!ho_pend && !load_q && !ho_off) begin
                                if (integral[13:8] <= ho_lo && has_s) begin
                                    jump(c_s, h_s); ho_pend <= 1'b1; ho_dir <= 1'b1;
                                    i_pre <= integral; n_handover <= n_handover + 16'd1;
                                end else if (integral[13:8] >= ho_hi && has_f) begin
                                    jump(c_f, h_f); ho_pend <= 1'b1; ho_dir <= 1'b0;
                                    i_pre <= integral; n_handover <= n_handover + 16'd1;
                                end
                            end
                            if (ho_pend && wd && win_ok) begin
                                ho_pend <= 1'b0;
                                if (ho_dir) begin       // now in the slower band: back is faster
                                    step_f <= absdiff(avg, i_pre); step_s <= absdiff(avg, i_pre);
                                    learned <= 2'b01;
                                end else begin
                                    step_s <= absdiff(avg, i_pre); step_f <= absdiff(avg, i_pre);
                                    learned <= 2'b10;
                                end
                            end
                            // ---- lock and loss of lock ----
                            if (rail || (ho_pend && timeout) ||
                                (!ho_pend && (run_long || (wd && !win_ok)))) begin
                                if (lock) lol <= 1'b1;
                                lock <= 1'b0;
                                if (ho_pend && timeout) ho_pend <= 1'b0;
                            end else if (!ho_pend && wd && win_ok) begin
                                lock <= 1'b1; clk_en_q <= 1'b1;
                            end
                        end
                    end
                    S_FAIL: begin
                        lock <= 1'b0; clk_en_q <= 1'b0;
                    end
                    default: st <= S_RESET;
                endcase
            end
        end
    end
endmodule
