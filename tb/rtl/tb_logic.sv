// Self-checking bench of pi_filter and therm_dec (through the d_cosim wrapper ctrl_cosim, so
// that the wrapper's field order is checked too), of band_search's products (DR-21), and of
// pll_ctrl's reset synchronisers and its one flop on `early` (DR-24). Prints "N passed, N
// failed"; exits non-zero on a failure ($fatal). Run: bash tb/rtl/run.sh
`timescale 1ns / 1ps
module tb_logic;
    // ---- the wrapper's vectors ----
    logic        ref_clk = 1'b0, early = 1'b0, rst_n = 1'b1, preset_mode = 1'b1, clk_en_force = 1'b0;
    logic [6:0]  preset_coarse = 7'd64;
    logic [5:0]  preset_fine = 6'd32;
    logic [3:0]  beta_acq = 4'd3, beta_trk = 4'd1;
    logic [7:0]  alpha_acq = 8'd24, alpha_trk = 8'd8;
    logic [4:0]  gear_rev = 5'd8;
    logic [46:0] din;
    logic [79:0] dout;
    assign din = {ref_clk, early, rst_n, preset_mode, clk_en_force, preset_coarse, preset_fine,
                  beta_acq, beta_trk, alpha_acq, alpha_trk, gear_rev};
    ctrl_cosim dut (.din2(din[46:32]), .din1(din[31:16]), .din0(din[15:0]),
                    .dout4(dout[79:64]), .dout3(dout[63:48]), .dout2(dout[47:32]),
                    .dout1(dout[31:16]), .dout0(dout[15:0]));

    wire [6:0]  coarse   = dout[79:73];
    wire [63:0] fine     = dout[72:9];
    wire        div_rst  = dout[8];
    wire        clk_en   = dout[7];
    wire        tracking = dout[6];
    wire [5:0]  code     = dout[5:0];
    wire [13:0] integral = dut.u_pi.integral;

    int passed = 0, failed = 0;
    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin failed++; $display("FAIL: %s (t=%0t)", what, $time); end
    endtask

    // one reference cycle: REF rise (the detector decides: early set before), REF fall (logic).
    // up = 1 asks for a higher fine code; `early` is that decision in the wrapper's polarity
    // (FINE_SLOWS of its pi_filter: early raises the code only where a higher code slows the DCO).
    wire slows = dut.u_pi.FINE_SLOWS;
    task automatic cycle(input bit up);
        early = up ? slows : ~slows;
        #1 ref_clk = 1'b1;
        #4 ref_clk = 1'b0;
        #3;
    endtask

    // preset mode for one REF fall (it holds the filter synchronously), then released
    task automatic preset_pulse();
        preset_mode = 1'b1;
        #1 ref_clk = 1'b1;
        #1 ref_clk = 1'b0;
        #1 preset_mode = 1'b0;
    endtask

    function automatic logic [63:0] therm(input int n);
        logic [63:0] t = '0;
        for (int i = 0; i < n; i++) t[i] = 1'b1;
        return t;
    endfunction

    // ---- golden model of the filter (integers, as model/loop_gains.py) ----
    int m_acc, m_s, m_nrev, m_code; bit m_trk, m_run;
    task automatic model_reset();
        m_run = 0; m_trk = 0; m_nrev = 0; m_s = 0; m_acc = 0;
    endtask
    task automatic model_edge(input bit e);
        int s = e ? 1 : -1, beta, alpha;
        if (!m_run) begin
            m_run = 1; m_acc = preset_fine * 256; m_s = s; m_nrev = 0; m_trk = (gear_rev == 0);
        end else begin
            alpha = m_trk ? alpha_trk : alpha_acq;
            m_acc = m_acc + alpha * m_s;
            if (m_acc < 0) m_acc = 0;
            if (m_acc > 64 * 256 - 1) m_acc = 64 * 256 - 1;
            if (!m_trk) begin
                if (s != m_s) m_nrev++;
                m_trk = (m_nrev >= gear_rev);
            end
            m_s = s;
        end
        beta = m_trk ? beta_trk : beta_acq;
        m_code = ((m_acc + 128) >> 8) + beta * m_s;
        if (m_code < 0) m_code = 0;
        if (m_code > 63) m_code = 63;
    endtask

    // ---- the fine lines as the DCO takes them: sampled before REF rise and after it ----
    logic [63:0] l_pre, l_post;
    task automatic cycle_lines(input bit up);
        early = up ? slows : ~slows;
        #0.5 l_pre = fine;           // set by the last fall; `early` has just changed
        #0.5 ref_clk = 1'b1;
        #0.5 l_post = fine;          // the detector's edge moves no line
        #3.5 ref_clk = 1'b0;
        #3;
    endtask

    // ---- band_search alone (DR-21), its counter played by the bench ----
    logic        b_ref = 1'b0, b_rst_n = 1'b1, b_start = 1'b0, b_raises = 1'b0, b_cnt_done = 1'b0;
    logic [15:0] b_kf = '0;
    logic [19:0] b_count = '0, b_target = '0;
    wire         b_cnt_start, b_busy, b_done, b_other_faster;
    wire [15:0]  b_cnt_win;
    wire [6:0]   b_try, b_band;
    wire [3:0]   b_fail;
    wire [13:0]  b_fine_pred, b_step_est;
    wire signed [15:0] b_other;
    band_search u_bs (
        .ref_clk(b_ref), .rst_n(b_rst_n), .start(b_start), .abort(1'b0), .coarse_raises(b_raises),
        .settle(6'd1), .win_short(16'd488), .win_long(16'd2048), .kf_inv(b_kf),
        .cnt_start(b_cnt_start), .cnt_win(b_cnt_win), .cnt_done(b_cnt_done), .cnt_err(1'b0),
        .count(b_count), .target(b_target), .coarse_try(b_try), .busy(b_busy), .done(b_done),
        .fail_code(b_fail), .band(b_band), .fine_pred(b_fine_pred), .step_est(b_step_est),
        .other_pred(b_other), .other_faster(b_other_faster));
    task automatic bcycle();
        #3 b_ref = 1'b1;
        #4 b_ref = 1'b0;
        #1;
    endtask
    function automatic longint sat13i(input longint d);
        return (d > 4095) ? 4095 : (d < -4095) ? -4095 : d;
    endfunction
    function automatic longint clamp14i(input longint p);
        return (p < 0) ? 0 : (p > 16383) ? 16383 : p;
    endfunction
    function automatic longint sat16i(input longint p);
        return (p > 32767) ? 32767 : (p < -32768) ? -32768 : p;
    endfunction
    function automatic longint margini(input longint p);
        return (p < 16128 - p) ? p : 16128 - p;
    endfunction
    // one search: six early counts near the target, then the long pair at target + d1, + d2;
    // returns the mismatches of the products and results against the reference, and the
    // REF cycles spent in EVAL
    task automatic search_trial(input int kf, input bit raises, input int tgt, input int d1,
                                input int d2, output int bad, output int n_eval);
        int n_cnt, code1, code2, guard, cnt;
        longint c1, c2, p1, p2, stp, m1, m2, pbest, poth, fexp;
        bit sel2, u_gt;
        bad = 0; n_eval = 0; n_cnt = 0; guard = 0; code1 = 0; code2 = 0; c1 = 0; c2 = 0;
        b_kf = 16'(kf); b_raises = raises; b_target = 20'(tgt);
        b_start = 1'b1; bcycle(); b_start = 1'b0;
        while (!b_done && guard < 4000) begin
            guard++;
            if (u_bs.st == 3'd3) n_eval++;
            if (b_cnt_start) begin
                n_cnt++;
                if (n_cnt <= 6)      cnt = tgt + $signed($urandom % 601) - 300;
                else if (n_cnt == 7) begin cnt = tgt + d1; c1 = cnt; code1 = b_try; end
                else                 begin cnt = tgt + d2; c2 = cnt; code2 = b_try; end
                bcycle();
                b_count = 20'(cnt); b_cnt_done = 1'b1;
                bcycle();
                b_cnt_done = 1'b0;
            end else bcycle();
        end
        p1  = 8192 + sat13i(tgt - c1) * kf;
        p2  = 8192 + sat13i(tgt - c2) * kf;
        stp = sat13i((c1 > c2) ? c1 - c2 : c2 - c1) * kf;
        m1 = margini(p1); m2 = margini(p2);
        sel2  = (m2 > m1);
        pbest = sel2 ? p2 : p1;
        poth  = sel2 ? p1 : p2;
        u_gt  = raises ? (code1 > code2) : (code1 < code2);     // band 1 the faster
        fexp  = ((sel2 ? m2 : m1) < 0) ? ((pbest > 16128) ? 1 : 2) : 0;
        if (!b_done || n_cnt != 8) bad++;
        if (u_bs.p1 != p1 || u_bs.p2 != p2 || u_bs.step_raw != stp) bad++;
        if (b_band != 7'(sel2 ? code2 : code1) || b_fine_pred != 14'(clamp14i(pbest))
            || b_step_est != 14'(clamp14i(stp)) || b_other != 16'(sat16i(poth))
            || b_other_faster != (sel2 ? u_gt : !u_gt) || b_fail != 4'(fexp)) bad++;
        if (bad != 0)
            $display("  search kf %0d raises %0d d1 %0d d2 %0d: p1 %0d/%0d p2 %0d/%0d step %0d/%0d band %0d fine %0d fail %0d",
                     kf, raises, d1, d2, u_bs.p1, p1, u_bs.p2, p2, u_bs.step_raw, stp, b_band,
                     b_fine_pred, b_fail);
        bcycle();
    endtask

    // ---- pll_ctrl (reset synchronisers; `early` in one flop) ----
    logic        t_ref = 1'b0, t_rst_n = 1'b1, t_early = 1'b0, t_cnt = 1'b0, t_we = 1'b0;
    logic [4:0]  t_addr = '0;
    logic [15:0] t_wdata = '0;
    wire  [15:0] t_rdata;
    wire  [6:0]  t_coarse;
    wire  [63:0] t_fine;
    wire  [2:0]  t_div_sel;
    wire         t_div_rst, t_clk_en, t_lock, t_lol;
    pll_ctrl u_top (.ref_clk(t_ref), .rst_n(t_rst_n), .early(t_early), .cnt_clk(t_cnt),
                    .reg_we(t_we), .reg_addr(t_addr), .reg_wdata(t_wdata), .reg_rdata(t_rdata),
                    .coarse(t_coarse), .fine(t_fine), .div_rst(t_div_rst), .div_sel(t_div_sel),
                    .clk_en(t_clk_en), .lock(t_lock), .lol(t_lol));
    task automatic tcycle(input logic e);
        t_early = e;
        #1 t_ref = 1'b1;
        #4 t_ref = 1'b0;
        #3;
    endtask
    // every flop of the filter and the lock detector but the sign flop, and the top's state
    // (all that could take `early` the same edge), unknown anywhere? (a reduction XOR is x when
    // any bit is: Icarus misjudges $isunknown of some hierarchical words)
    function automatic bit x_beyond_sign();
        return (^{u_top.u_pi.run, u_top.u_pi.acc, u_top.u_pi.coarse_q,
                           u_top.u_pi.code_u, u_top.u_pi.code_d, u_top.u_pi.trk_u,
                           u_top.u_pi.trk_d, u_top.u_pi.nrev_u, u_top.u_pi.nrev_d,
                           u_top.u_ld.n, u_top.u_ld.lo, u_top.u_ld.hi, u_top.u_ld.sum,
                           u_top.u_ld.run, u_top.u_ld.sign_p, u_top.u_ld.long_seen,
                           u_top.u_ld.first, u_top.u_ld.win_done, u_top.u_ld.win_ok,
                           u_top.u_ld.avg, u_top.u_ld.run_long,
                           u_top.state, u_top.fail_code, u_top.lock, u_top.lol, u_top.clk_en,
                           u_top.div_rst, u_top.f_hold, u_top.f_load, u_top.f_coarse,
                           u_top.f_acc, u_top.step_f, u_top.step_s, u_top.n_handover,
                           u_top.n_search, u_top.coarse, u_top.bs_band, u_top.count,
                           u_top.target, u_top.rst_ref_n, t_rdata}) === 1'bx;
    endfunction

    int k, n_rev_seen, prev_int, mism;
    bit e_prev;
    initial begin
        // ---- power-up: an asynchronous reset pulse ----
        #1 rst_n = 1'b0; #1 rst_n = 1'b1;
        // ---- therm_dec: every code ----
        mism = 0;
        for (int n = 0; n < 64; n++) begin
            preset_fine = 6'(n); #1;
            if (fine !== therm(n) || code !== 6'(n)) mism++;
            if (n > 0 && $countones(fine ^ therm(n - 1)) != 1) mism++;
        end
        check(mism == 0, "therm_dec: code n gives lines 0..n-1 high, one line a step");

        // ---- preset mode holds the codes, with REF running and either sign ----
        preset_fine = 6'd40; preset_coarse = 7'd70; #1;
        mism = 0;
        for (k = 0; k < 10; k++) begin
            cycle(k[0]);
            if (code != 40 || coarse != 70 || dut.u_pi.running) mism++;
        end
        check(mism == 0, "preset mode: codes held at the preset while it is on");

        // ---- reset: codes follow the preset, divider restart follows the reset ----
        rst_n = 1'b0; preset_mode = 1'b0; #1;
        check(code == 40 && coarse == 70 && div_rst == 1'b1, "reset: preset codes, div_rst high");
        rst_n = 1'b1; #1;
        check(div_rst == 1'b0, "div_rst low out of reset");
        clk_en_force = 1'b1; #1;
        check(clk_en == 1'b1, "clk_en follows its register bit");

        // ---- first REF fall after the release: load the preset, proportional on sign ----
        preset_pulse();
        cycle(1'b1);
        check(code == 40 + 3 && coarse == 70 && integral == 40 * 256,
              "first edge, up: code = preset + beta_acq, integral = preset");
        cycle(1'b1);
        check(integral == 40 * 256 + 24 && code == 40 + 3, "second edge: integral + alpha_acq");
        preset_pulse();
        cycle(1'b0);
        check(code == 40 - 3, "first edge, down: code = preset - beta_acq");

        // ---- integrator ramp and saturation, no reversal keeps the acquisition gear ----
        mism = 0;
        for (k = 0; k < 300; k++) cycle(1'b1);
        check(code == 63 && integral == 14'h3fff, "rails: code 63, integrator saturates high");
        check(tracking == 1'b0, "no reversals: the gear stays in acquisition");
        for (k = 0; k < 800; k++) cycle(1'b0);
        check(code == 0 && integral == 0, "rails: code 0, integrator saturates low");

        // ---- gear shift after gear_rev reversals; the integrator carries over ----
        preset_fine = 6'd32; preset_pulse();
        cycle(1'b1);                 // first edge: sign +
        n_rev_seen = 0; e_prev = 1'b1;
        while (!tracking && n_rev_seen < 40) begin
            prev_int = integral;
            cycle(~e_prev); e_prev = ~e_prev; n_rev_seen++;
        end
        check(tracking && n_rev_seen == 8, $sformatf("gear shift after 8 reversals (saw %0d)",
                                                      n_rev_seen));
        check(integral - prev_int == 24 || prev_int - integral == 24,
              "integrator carries over at the gear shift (one alpha_acq step, no jump)");
        check(code == ((integral + 128) >> 8) + (e_prev ? 1 : -1),
              "tracking: code = integral +- beta_trk");
        prev_int = integral;
        cycle(e_prev);
        check(integral - prev_int == 8 || prev_int - integral == 8, "tracking: alpha_trk step");
        preset_mode = 1'b1; #1 ref_clk = 1'b1; #1 ref_clk = 1'b0; #1;
        check(tracking == 1'b0, "preset mode returns the filter to the acquisition gear");
        preset_mode = 1'b0;

        // ---- random decisions against the golden model, several gain sets ----
        mism = 0;
        for (int set = 0; set < 4; set++) begin
            case (set)
                0: begin beta_acq = 3; alpha_acq = 24; beta_trk = 1; alpha_trk = 8;  gear_rev = 8; end
                1: begin beta_acq = 9; alpha_acq = 69; beta_trk = 3; alpha_trk = 23; gear_rev = 8; end
                2: begin beta_acq = 2; alpha_acq = 18; beta_trk = 1; alpha_trk = 6;  gear_rev = 0; end
                3: begin beta_acq = 15; alpha_acq = 255; beta_trk = 15; alpha_trk = 255; gear_rev = 31; end
            endcase
            preset_fine = 6'(7 + 13 * set);
            preset_pulse();
            model_reset();
            for (k = 0; k < 3000; k++) begin
                // runs of one sign, then chatter, so the rails and the gear are both reached
                e_prev = (k % 400 < 150) ? 1'b1 : (k % 400 < 200) ? 1'b0 : 1'($urandom % 2);
                cycle(e_prev);
                model_edge(e_prev);
                if (code != m_code || integral != m_acc || tracking != m_trk) mism++;
            end
        end
        check(mism == 0, $sformatf("random decisions: filter equals the golden model (%0d mismatches)",
                                   mism));


        // ---- DR-23: the fine lines cycle by cycle against the golden model, sampled before
        //      REF rise (after `early` has changed) and after it: the lines move at REF fall
        //      only, with the code of that fall (latency as before)
        mism = 0;
        beta_acq = 9; alpha_acq = 69; beta_trk = 3; alpha_trk = 23; gear_rev = 8;
        preset_fine = 6'd21; preset_pulse(); model_reset();
        m_code = preset_fine;
        for (k = 0; k < 1500; k++) begin
            e_prev = (k % 300 < 120) ? 1'b1 : (k % 300 < 150) ? 1'b0 : 1'($urandom % 2);
            cycle_lines(e_prev);
            if (l_pre !== therm(m_code) || l_post !== l_pre) mism++;
            model_edge(e_prev);
        end
        check(mism == 0, $sformatf("DR-23: fine lines equal the golden model's code at each REF rise, unmoved by it (%0d mismatches)", mism));

        // ---- DR-24 in the filter: `early` unknown at the sampling fall reaches the sign flop
        //      alone; resolved either way, the filter goes on as the golden model
        mism = 0;
        for (int r = 0; r < 2; r++) begin
            beta_acq = 3; alpha_acq = 24; beta_trk = 1; alpha_trk = 8; gear_rev = 8;
            preset_fine = 6'd30; preset_pulse(); model_reset();
            for (k = 0; k < 6; k++) begin cycle(k[0]); model_edge(k[0]); end
            early = 1'bx;
            #1 ref_clk = 1'b1;
            #4 ref_clk = 1'b0;
            #0.5;
            if (dut.u_pi.sign_q !== 1'bx) mism++;
            if ((^{dut.u_pi.run, dut.u_pi.acc, dut.u_pi.coarse_q, dut.u_pi.code_u,
                            dut.u_pi.code_d, dut.u_pi.trk_u, dut.u_pi.trk_d, dut.u_pi.nrev_u,
                            dut.u_pi.nrev_d}) === 1'bx) mism++;
            dut.u_pi.sign_q = r[0] ? slows : ~slows;       // the flop resolves
            #2.5;
            model_edge(r[0]);
            if (code != m_code || integral != m_acc || tracking != m_trk) begin
            end
            for (k = 0; k < 200; k++) begin
                e_prev = 1'($urandom % 2);
                cycle(e_prev);
                model_edge(e_prev);
                if (code != m_code || integral != m_acc || tracking != m_trk) begin mism++; end
            end
        end
        check(mism == 0, $sformatf("DR-24: early unknown at the fall reaches sign_q only; resolved 0 or 1 the filter follows the golden model (%0d mismatches)", mism));

        // ---- DR-21: band_search's three products and its result against the reference ----
        begin
            int kfs[6] = '{16'h0220, 16'h0001, 16'h0000, 16'hffff, 16'h8000, 16'h1234};
            int ds[10] = '{0, 1, -1, 37, -450, 4095, -4095, 4096, -5000, 300000};
            int bad, n_eval, nbad = 0, ntrial = 0, ev_max = 0, ev_min = 1000;
            b_rst_n = 1'b0; #1 b_rst_n = 1'b1;
            for (int a = 0; a < 6; a++)
                for (int j = 0; j < 10; j++) begin
                    search_trial(kfs[a], 1'(j + a), 400000, ds[j], ds[(3 * j + a + 1) % 10],
                                 bad, n_eval);
                    nbad += (bad != 0); ntrial++;
                    if (n_eval > ev_max) ev_max = n_eval;
                    if (n_eval < ev_min) ev_min = n_eval;
                end
            for (int j = 0; j < 20; j++) begin                     // random
                search_trial($urandom % 65536, 1'($urandom % 2), 200000 + $urandom % 400000,
                             $signed($urandom % 20001) - 10000, $signed($urandom % 20001) - 10000,
                             bad, n_eval);
                nbad += (bad != 0); ntrial++;
            end
            check(nbad == 0, $sformatf("DR-21: products, band, codes, step and fail code equal the reference in %0d of %0d searches", ntrial - nbad, ntrial));
            check(ev_max == 52 && ev_min == 52, $sformatf("DR-21: the products take %0d REF cycles (52 expected)", ev_max));
        end

        // ---- reset: asserted at once, released through each domain's two-flop synchroniser
        t_rst_n = 1'b0; #1;
        check(u_top.rst_ref_n === 1'b0 && u_top.u_cnt.rst_c_n === 1'b0 && u_top.state === 3'd0
              && u_top.u_pi.run === 1'b0, "reset: asserted with no clock edge in either domain");
        t_rst_n = 1'b1; #1;
        check(u_top.rst_ref_n === 1'b0 && u_top.u_cnt.rst_c_n === 1'b0, "reset: held after rst_n rises");
        // the first REF fall: the register port writes at once (CTRL: enable, preset mode)
        t_we = 1'b1; t_addr = 5'h00; t_wdata = 16'h0003;
        tcycle(1'b0);
        t_we = 1'b0;
        check(u_top.rst_ref_n === 1'b0 && u_top.enable === 1'b1 && u_top.preset_mode === 1'b1,
              "reset: one REF fall: logic still held, the register port written");
        tcycle(1'b1);
        check(u_top.rst_ref_n === 1'b1, "reset: the REF-fall domain released at the second fall");
        #1 t_cnt = 1'b1; #1 t_cnt = 1'b0;
        check(u_top.u_cnt.rst_c_n === 1'b0, "reset: cnt_clk side held after one cnt_clk rise");
        #1 t_cnt = 1'b1; #1 t_cnt = 1'b0;
        check(u_top.u_cnt.rst_c_n === 1'b1, "reset: cnt_clk side released at the second rise");

        // ---- DR-24 in pll_ctrl: preset mode, the filter running; `early` unknown at a fall
        for (k = 0; k < 30; k++) tcycle(1'b1);         // one sign: no reversal, acquisition
        check(u_top.state == 3'd4 && u_top.u_pi.run == 1'b1 && !u_top.tracking
              && !x_beyond_sign(), "pll_ctrl in preset mode: ACQUIRE, the filter running in its acquisition gear, no unknown");
        t_early = 1'bx;
        #1 t_ref = 1'b1;
        #4 t_ref = 1'b0;
        #0.5;
        check(u_top.u_pi.sign_q === 1'bx && !x_beyond_sign(),
              "DR-24: early unknown at the sampling fall reaches one flop of pll_ctrl (sign_q)");
        u_top.u_pi.sign_q = 1'b1;                           // the flop resolves
        #2.5;
        for (k = 0; k < 20; k++) tcycle(k[0]);
        check(!x_beyond_sign() && (^{t_fine, u_top.code, u_top.tracking}) !== 1'bx,
              "DR-24: once sign_q resolves, no unknown anywhere");
        // asserted in the middle of a cycle, no edge
        #1 t_rst_n = 1'b0; #0.5;
        check(u_top.rst_ref_n === 1'b0 && u_top.state === 3'd0 && u_top.u_pi.run === 1'b0
              && u_top.u_cnt.rst_c_n === 1'b0 && u_top.preset_mode === 1'b0,
              "reset: asserted mid-cycle with REF running, every domain at once");
        t_rst_n = 1'b1;

        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "logic bench failed");
        $finish;
    end
endmodule
