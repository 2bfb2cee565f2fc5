// pll_model: the real product logic (rtl/pll_ctrl.sv) around the real-number model of the analog
// blocks (model/pll_analog.sv), with immediate assertions.  One scenario a run (+scen=NAME);
// model/run_model.py's run_scenarios() builds and runs them.
//
//   cold   cold start: reset, registers written during BIAS_WAIT, search, acquisition, lock and
//          clk_en; held NHOLD cycles more.  Prints cold_start_us (reset release to lock) and
//          the acquisition limit cycle (lc_pkpk_ps: DIV - REF peak to peak over the last LC_LAST
//          cycles in ACQUIRE's gains before the gear shift; with GEAR 8 they may still hold the
//          end of the pull-in, so only printed).
//   acq    as cold, with GEAR = 31 so that ACQUIRE's gains run on in their limit cycle (run
//          without noise): lc_pkpk_ps <= 4 ps, asserted.
//   ramp   cold start at +temp, then the die temperature ramped linearly to +temp_end over
//          +nramp REF cycles in TRACK: no loss of lock, lock held, each band handover's phase
//          hit (largest |DIV - REF - mean of the 64 cycles before| in the 256 after) <= 5 ps.
//   noise  cold start, then +nnoise REF cycles with the seeded noise given to pll_analog:
//          no loss of lock, lock held; prints the rms phase error (err_rms_ps).
// +dump=FILE (any scenario) writes a line a REF cycle after reset: n_ref, state, tracking,
// running, coarse, fine code, lock, phase2 (the scenario's own part: the ramp, the noise run),
// DIV - REF in ps; tb/model_part.py measures the limit cycle and the handovers from it again.
//   step5  cold start, lock, then the DCO forced 5 fine units fast: lock must drop within
//          150 REF cycles (DR-15).
//   fail   +fref puts the target outside every band: FAIL must be entered with fail code
//          +fail_want (1 above every band, 2 below), never lock.
// Every scenario asserts on every REF rise after reset: codes known and in range (a thermometer
// fine code 0..63; pll_analog counts any other), no X on the outputs; that its goal is reached
// before +tmax_us; and that the first DIV edge after each restart into ACQUIRE (the logic's
// landing, DR-3, DR-25) lands within RS_MAX = 300 ps of REF: restart_err_ps (the worst of the
// run), restart_over (restarts beyond it), restart_n.  The registers are their defaults (the
// logic measures its fine gain, DR-28) unless a plusarg names one (+beta_acq= +alpha_acq=
// +beta_trk= +alpha_trk= +gear_rev= +kf_inv= +win_long=).  Where a cold start spends its REF
// cycles before lock, by state: cycles_state0..7, with FINE's split into cycles_gain (the gain
// count and its arithmetic) and cycles_land (the landing's restarts).  Last lines: the figures
// as "name value", then "assert_failures N".
`timescale 1ns / 1fs
module pll_model;
    // ---------------------------------------------------------------- knobs
    string  scen = "cold";
    real    tmax_us = 400.0, temp_end = 110.0, temp0;
    integer nhold = 512, nramp = 40000, nnoise = 100000, fail_want = 1;
    integer ba = -1, aa = -1, bt = -1, at = -1, gr = -1, kf_inv = -1, win_long = -1;
    integer step_units = 5, step_limit = 150;
    bit     trace = 1'b0;                      // +trace: a line a REF cycle
    string  dump = "";                         // +dump=FILE: a line a REF cycle after reset:
    integer dump_fd = 0;                       // n state tracking running coarse code lock phase2 err_ps

    logic        rst_n = 1'b1, reg_we = 1'b0;
    logic [4:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    wire  [15:0] reg_rdata;
    wire  [6:0]  coarse;
    wire  [63:0] fine;
    wire         div_rst, clk_en, lock, lol, ref_clk, early, cnt_clk;
    wire  [2:0]  div_sel;

    pll_ctrl u_ctrl (.ref_clk, .rst_n, .early, .cnt_clk, .reg_we, .reg_addr, .reg_wdata,
                     .reg_rdata, .coarse, .fine, .div_rst, .div_sel, .clk_en, .lock, .lol);
    pll_analog u_ana (.coarse, .fine, .div_rst, .div_sel, .ref_clk, .early, .cnt_clk);

    wire [2:0] state = u_ctrl.state;
    wire [2:0] fsub = u_ctrl.u_seq.fs;
    integer cyc_gain = 0, cyc_land = 0;
    wire [3:0] fail_code = u_ctrl.fail_code;
    wire       tracking = u_ctrl.u_pi.tracking;
    localparam logic [2:0] S_ACQ = 3'd4, S_TRACK = 3'd5, S_FAIL = 3'd6;
    localparam real RS_MAX = 300.0;             // ps: DR-3's landing of the first DIV edge

    integer failures = 0;
    task automatic fail_if(input bit bad, input string what);
        assert (!bad) else begin
            failures++;
            if (failures <= 20)
                $display("ASSERT %s: %s (t = %.3f us, cycle %0d, state %0d)", scen, what,
                         $realtime * 1.0e-3, u_ana.n_ref, state);
        end
    endtask

    // ---------------------------------------------------------------- register port
    task automatic wr(input logic [4:0] a, input logic [15:0] d);
        @(posedge ref_clk);
        reg_we = 1'b1; reg_addr = a; reg_wdata = d;
        @(posedge ref_clk);
        reg_we = 1'b0;
    endtask

    // ---------------------------------------------------------------- monitors
    real    t_rst = 0.0, t_lock = -1.0, t_clken = -1.0;
    bit     locked_once = 1'b0, phase2 = 1'b0;     // phase2: the scenario's own part began
    integer lock_drops = 0, lol_seen = 0;
    // acquisition limit cycle
    localparam int  LC_LAST = 32;               // cycles
    real    lc_buf [0:LC_LAST-1];
    integer lc_k = 0, lc_n = 0;
    real    lc_min = 1.0e9, lc_max = -1.0e9;
    // handovers
    real    hist [0:63];
    integer hn = 0, ho_n = 0, ho_left = 0;
    real    ho_ref = 0.0, ho_hit = 0.0, ho_worst = 0.0;
    logic [6:0] coarse_prev;
    // the divider's restart into ACQUIRE (DR-3): DIV - REF at the first REF rise after it
    bit     rs_pending = 1'b0;
    integer rs_n = 0, rs_over = 0;
    integer st_cycles [0:7];
    initial for (int i = 0; i < 8; i++) st_cycles[i] = 0;
    real    rs_worst = 0.0;
    always @(negedge div_rst) if (rst_n) rs_pending = 1'b1;
    // noise
    real    e_sum = 0.0, e_sq = 0.0;
    integer e_n = 0;

    always @(posedge ref_clk) if (rst_n) begin
        real e, m;
        e = u_ana.phase_err_ps;
        fail_if((^{coarse, fine, div_rst, clk_en, lock, lol, state}) === 1'bx, "an unknown output");
        fail_if(u_ana.code_errs != 0, "a fine code that is not a thermometer code 0..63");
        if (u_ana.code_errs != 0) u_ana.code_errs = 0;
        if (!locked_once && !lock) begin                  // where the cold start spends its time
            st_cycles[state]++;
            if (state == 3'd3) begin
                if (fsub <= 3'd2) cyc_gain++;                 // settle, count, arithmetic
                else cyc_land++;
            end
        end
        if (lock && !locked_once) begin locked_once = 1'b1; t_lock = $realtime; end
        if (rs_pending) begin
            rs_pending = 1'b0;
            if (state == S_ACQ) begin
                rs_n++;
                if ((e > 0.0 ? e : -e) > (rs_worst > 0.0 ? rs_worst : -rs_worst)) rs_worst = e;
                if (e > RS_MAX || e < -RS_MAX) rs_over++;
                fail_if(e > RS_MAX || e < -RS_MAX,
                        $sformatf("the first DIV edge after the restart into ACQUIRE lands %.1f ps from REF (> %.0f)",
                                  e, RS_MAX));
            end
        end
        if (clk_en && t_clken < 0.0) t_clken = $realtime;
        if (locked_once && !lock) lock_drops++;
        if (lol) lol_seen++;
        // acquisition limit cycle: the peak to peak of the last LC_LAST cycles in ACQUIRE's
        // gains, taken when the gear shifts (or ACQUIRE ends)
        if (state == S_ACQ && !tracking && u_ctrl.u_pi.running) begin
            lc_buf[lc_k % LC_LAST] = e; lc_k++;
        end else if (lc_k > 0) begin
            lc_n = (lc_k < LC_LAST) ? lc_k : LC_LAST;
            lc_min = 1.0e9; lc_max = -1.0e9;
            for (int i = 0; i < lc_n; i++) begin
                if (lc_buf[i] < lc_min) lc_min = lc_buf[i];
                if (lc_buf[i] > lc_max) lc_max = lc_buf[i];
            end
            lc_k = 0;
        end
        // band handovers in TRACK: the hit against the mean of the 64 cycles before
        if (ho_left > 0) begin
            if ((e - ho_ref > ho_hit)) ho_hit = e - ho_ref;
            if ((ho_ref - e > ho_hit)) ho_hit = ho_ref - e;
            ho_left--;
            if (ho_left == 0 && ho_hit > ho_worst) ho_worst = ho_hit;
        end
        if (state == S_TRACK && coarse !== coarse_prev && hn >= 64) begin
            m = 0.0;
            for (int i = 0; i < 64; i++) m += hist[i];
            if (ho_left > 0 && ho_hit > ho_worst) ho_worst = ho_hit;   // the one before, cut short
            ho_ref = m / 64.0; ho_hit = 0.0; ho_left = 256; ho_n++;
        end
        if (trace) $display("trace %0d %0d %.3f %0d %0d %0d %0d %0d %0d", u_ana.n_ref, state, e, coarse,
                            u_ana.fine_code, early, tracking, lock, lol);
        if (dump_fd != 0)
            $fdisplay(dump_fd, "%0d %0d %0d %0d %0d %0d %0d %0d %.5f", u_ana.n_ref, state, tracking,
                      u_ctrl.u_pi.running, coarse, u_ana.fine_code, lock, phase2, e);
        hist[hn % 64] = e; hn++;
        coarse_prev = coarse;
        if (phase2) begin
            e_sum += e; e_sq += e * e; e_n++;
        end
    end

    // ---------------------------------------------------------------- the scenario
    task automatic setup_regs();
        if (ba >= 0 || aa >= 0)
            wr(5'h01, {8'(aa >= 0 ? aa : 24), 4'd0, 4'(ba >= 0 ? ba : 3)});
        if (bt >= 0 || at >= 0)
            wr(5'h02, {8'(at >= 0 ? at : 8), 4'd0, 4'(bt >= 0 ? bt : 1)});
        if (gr >= 0) wr(5'h03, 16'(gr));
        if (kf_inv >= 0) wr(5'h09, 16'(kf_inv));
        if (win_long >= 0) wr(5'h07, 16'(win_long));
    endtask

    // the scenario acts 10 ps after a REF rise, when the monitor above has run
    task automatic tick();
        @(posedge ref_clk);
        #0.01;
    endtask

    task automatic wait_cycles(input integer n);
        repeat (n) tick();
    endtask

    task automatic wait_lock();                    // lock and clk_en, or the time limit
        while (!(lock && clk_en) && $realtime < tmax_us * 1.0e3) tick();
        fail_if(!locked_once, "lock never reached");
        fail_if(t_clken < 0.0, "clk_en never reached");
        fail_if(!(state == S_TRACK), "TRACK not reached");
    endtask

    task automatic finish_run();
        if (rs_n > 0) $display("restart_err_ps %.3f", rs_worst);
        $display("restart_over %0d", rs_over);
        $display("restart_n %0d", rs_n);
        $display("cycles_gain %0d", cyc_gain);
        $display("cycles_land %0d", cyc_land);
        // REF cycles before lock in each state: 0 RESET 1 BIAS_WAIT 2 SEARCH 3 FINE 4 ACQUIRE
        // 5 TRACK 6 FAIL 7 LEARN
        for (int i = 0; i < 8; i++) $display("cycles_state%0d %0d", i, st_cycles[i]);
        $display("lock_drops %0d", lock_drops);
        $display("lol_cycles %0d", lol_seen);
        $display("final_state %0d", state);
        $display("assert_failures %0d", failures);
        if (dump_fd != 0) $fclose(dump_fd);
        $finish;
    endtask

    initial begin
        void'($value$plusargs("scen=%s", scen));
        trace = $test$plusargs("trace");
        if ($value$plusargs("dump=%s", dump)) dump_fd = $fopen(dump, "w");
        void'($value$plusargs("tmax_us=%f", tmax_us));
        void'($value$plusargs("nhold=%d", nhold));
        void'($value$plusargs("nramp=%d", nramp));
        void'($value$plusargs("nnoise=%d", nnoise));
        void'($value$plusargs("temp_end=%f", temp_end));
        void'($value$plusargs("fail_want=%d", fail_want));
        void'($value$plusargs("beta_acq=%d", ba));
        void'($value$plusargs("alpha_acq=%d", aa));
        void'($value$plusargs("beta_trk=%d", bt));
        void'($value$plusargs("alpha_trk=%d", at));
        void'($value$plusargs("gear_rev=%d", gr));
        void'($value$plusargs("kf_inv=%d", kf_inv));
        void'($value$plusargs("win_long=%d", win_long));
        void'($value$plusargs("step_units=%d", step_units));
        if (scen == "acq") gr = 31;
        #0.1 rst_n = 1'b0;             // a falling edge: the asynchronous resets act
        #0.4 rst_n = 1'b1;
        t_rst = $realtime;
        setup_regs();
        if (scen == "fail") begin
            while (state != S_FAIL && $realtime < tmax_us * 1.0e3) tick();
            fail_if(state != S_FAIL, "FAIL not entered");
            fail_if(fail_code != 4'(fail_want), $sformatf("fail code %0d, not %0d", fail_code, fail_want));
            fail_if(locked_once, "lock with no band reaching the target");
            $display("fail_us %.3f", ($realtime - t_rst) * 1.0e-3);
            $display("fail_code %0d", fail_code);
            wait_cycles(64);
            fail_if(state != S_FAIL, "FAIL left by itself");
            finish_run();
        end
        wait_lock();
        if (locked_once) $display("cold_start_us %.4f", (t_lock - t_rst) * 1.0e-3);
        if (t_clken >= 0.0) $display("clk_en_us %.4f", (t_clken - t_rst) * 1.0e-3);
        if (!(locked_once && t_clken >= 0.0)) finish_run();
        if (scen == "cold" || scen == "acq") begin
            wait_cycles(nhold);
            fail_if(lol_seen != 0, "loss of lock in a normal cold start");
            fail_if(lock_drops != 0, "lock dropped in a normal cold start");
        end else if (scen == "ramp") begin
            temp0 = u_ana.temp_c;
            wait_cycles(512);
            phase2 = 1'b1;
            for (int k = 1; k <= nramp; k++) begin
                tick();
                u_ana.temp_c = temp0 + (temp_end - temp0) * k / nramp;
            end
            wait_cycles(512);
            if (ho_left > 0 && ho_hit > ho_worst) ho_worst = ho_hit;
            fail_if(lol_seen != 0, "loss of lock in the temperature ramp");
            fail_if(lock_drops != 0, "lock dropped in the temperature ramp");
            fail_if(ho_n == 0, "no band handover in the ramp: it tests nothing");
            fail_if(ho_worst > 5.0, $sformatf("a handover's phase hit %.2f ps > 5 ps", ho_worst));
            $display("handovers %0d", ho_n);
            $display("handover_hit_ps %.4f", ho_worst);
        end else if (scen == "noise") begin
            wait_cycles(512);
            phase2 = 1'b1;
            wait_cycles(nnoise);
            fail_if(lol_seen != 0, "loss of lock with seeded noise");
            fail_if(lock_drops != 0, "lock dropped with seeded noise");
            $display("noise_cycles %0d", e_n);
            $display("err_mean_ps %.4f", e_sum / e_n);
            $display("err_rms_ps %.4f", $sqrt(e_sq / e_n - (e_sum / e_n) * (e_sum / e_n)));
        end else if (scen == "step5") begin
            integer n;
            wait_cycles(512);
            fail_if(!lock, "no lock before the step");
            u_ana.force_units = step_units;
            n = 0;
            while (lock && n < 4 * step_limit) begin tick(); n++; end
            fail_if(lock, "lock held through a forced 5-unit step");
            fail_if(n > step_limit, $sformatf("lock dropped %0d cycles after the step, > %0d", n, step_limit));
            $display("step_drop_cycles %0d", n);
        end
        if (scen == "acq") begin
            fail_if(lc_n < LC_LAST, $sformatf("ACQUIRE's gains ran %0d cycles, < %0d", lc_n, LC_LAST));
            fail_if(lc_n > 0 && lc_max - lc_min > 4.0,
                    $sformatf("acquisition limit cycle %.2f ps peak to peak > 4 ps", lc_max - lc_min));
        end
        if (lc_n > 0) $display("lc_pkpk_ps %.4f", lc_max - lc_min);
        $display("lc_cycles %0d", lc_n);
        finish_run();
    end

    // the time limit of every scenario: +tmax_us to lock, then its own cycles and a margin
    initial begin
        real lim;
        #0.1;
        lim = tmax_us * 1.0e3 + 1.0e9 / u_ana.f_ref_hz *
              (nhold + 2048 + 4 * step_limit + (scen == "ramp" ? nramp : 0) + (scen == "noise" ? nnoise : 0));
        #(lim);
        fail_if(1'b1, "time limit passed");
        finish_run();
    end
endmodule
