// tb_pll: the self-checking bench of the product logic, pll_ctrl, with its loops closed around
// the real-number model of everything analog (model/pll_analog.sv). One case a run:
//
//   vvp tb_pll.vvp +case=NAME [+params=FILE] [+seed=N]
//
// Each check prints "PASS: what" or "FAIL: what"; the last line is "case NAME: N passed,
// N failed". tb/rtl/run.py runs every case at every corner's parameters and sums them.
// Cases: reset_x, cold, gain_lo, gain_hi, landing, divrst, fail_high, fail_low, reset_mid, dr11,
// wrong_band, gear, handover, lock_spread, lock_run, lock_rail, ramp, random_regs, no_cnt_clk.
// Every case runs on the register defaults (the logic measures its fine gain, DR-28).
`timescale 1ns / 1fs
module tb_pll;
    logic        rst_n = 1'b0, reg_we = 1'b0;
    logic [4:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    wire  [15:0] reg_rdata;
    wire  [6:0]  coarse;
    wire  [63:0] fine;
    wire         div_rst, clk_en, lock, lol, ref_clk, early, cnt_clk;
    wire  [2:0]  div_sel;

    pll_ctrl dut (.ref_clk, .rst_n, .early, .cnt_clk, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
                  .coarse, .fine, .div_rst, .div_sel, .clk_en, .lock, .lol);
    pll_analog ana (.coarse, .fine, .div_rst, .div_sel, .ref_clk, .early, .cnt_clk);

    // ---------------------------------------------------------------- checks
    int passed = 0, failed = 0;
    string tcase = "";
    task automatic check(input bit ok, input string what);
        if (ok) begin passed++; $display("PASS: %s", what); end
        else begin failed++; $display("FAIL: %s (t = %0.3f us)", what, $realtime * 1.0e-3); end
    endtask
    task automatic finish();
        $display("case %s: %0d passed, %0d failed", tcase, passed, failed);
        $finish;
    endtask

    // ---------------------------------------------------------------- register port
    task automatic wr(input logic [4:0] a, input logic [15:0] d);
        @(posedge ref_clk);
        reg_addr = a; reg_wdata = d; reg_we = 1'b1;
        @(negedge ref_clk);
        #0.5 reg_we = 1'b0;
    endtask
    task automatic rd(input logic [4:0] a, output logic [15:0] d);
        @(posedge ref_clk);
        reg_addr = a;
        #0.1 d = reg_rdata;
    endtask
    task automatic cycles(input int n);
        repeat (n) @(negedge ref_clk);
    endtask

    // ---------------------------------------------------------------- the model's truth
    localparam int S_RESET = 0, S_BIAS = 1, S_SEARCH = 2, S_FINE = 3, S_ACQ = 4, S_TRACK = 5,
                   S_FAIL = 6, S_LEARN = 7;
    wire [2:0] st = dut.state;

    // the fine code (real) at which band c holds the target, from the model's own tables
    function automatic real need_code(input int c);
        real ft, dt;
        dt = ana.temp_c - ana.t_nom_c;
        ft = ana.div_ratio * ana.f_ref_hz / (1.0 + ana.tc1 * dt + ana.tc2 * dt * dt);
        return 32.0 + (ft - ana.f32[c] - ana.force_units * ana.kf[c]) / ana.kf[c];
    endfunction
    // the band whose code for the target lies nearest 32
    function automatic int best_band();
        int b = 0;
        for (int c = 1; c < 128; c++)
            if ((need_code(c) - 32.0) ** 2 < (need_code(b) - 32.0) ** 2) b = c;
        return b;
    endfunction
    // the step, in units of band c2's fine gain, from band c1 at code n1 to band c2
    function automatic real true_step(input int c1, input int c2, input real n1);
        real f1;
        f1 = ana.f32[c1] + ana.kf[c1] * (n1 - 32.0);
        return 32.0 + (f1 - ana.f32[c2]) / ana.kf[c2] - n1;
    endfunction
    function automatic int slower(input int c); return c + 1; endfunction   // dco_core order
    function automatic int faster(input int c); return c - 1; endfunction

    // any output unknown (X or Z); one call a port (Icarus 13 misjudged $isunknown of their
    // concatenation: 1 with every part known)
    function automatic bit out_unknown();
        return $isunknown(coarse) || $isunknown(fine) || $isunknown(div_rst) || $isunknown(clk_en)
            || $isunknown(lock) || $isunknown(lol) || $isunknown(reg_rdata);
    endfunction

    // ---------------------------------------------------------------- monitors (every case)
    int n_unknown = 0, n_badtherm = 0, n_clken_search = 0, n_divrel_bad = 0;
    bit started = 1'b0;
    always @(negedge ref_clk) if (started) begin
        #0.2;
        if (out_unknown()) begin
            if (n_unknown == 0)
                $display("  unknown at %0.3f us: coarse %b fine %h div_rst %b clk_en %b lock %b lol %b rdata %h",
                         $realtime * 1.0e-3, coarse, fine, div_rst, clk_en, lock, lol, reg_rdata);
            n_unknown++;
        end
        if (fine !== ((64'd1 << $countones(fine)) - 64'd1)) n_badtherm++;
        if (st == S_SEARCH && clk_en && !dut.clk_en_force) n_clken_search++;
    end
    // div_rst is released on a REF fall (DR-3): right after it, REF is low
    always @(negedge div_rst) if (started && $realtime > 1.0) if (ref_clk !== 1'b0) n_divrel_bad++;
    // DR-22: div_rst changes only at a REF fall (or rises with rst_n low, asynchronously), never
    // for less than a REF cycle (less 20 ps: the model's REF jitter); div_sel changes only while
    // div_rst is high (set at the fall that raises it, or while held)
    real    t_fall = -1.0, t_rst_edge = -1.0;
    int     n_rst_narrow = 0, n_rst_offedge = 0, n_sel_bad = 0, n_rst_edges = 0;
    always @(negedge ref_clk) t_fall = $realtime;
    always @(div_rst) if (started) begin
        n_rst_edges++;
        if (t_rst_edge >= 0.0 && rst_n && $realtime - t_rst_edge < 1.0e9 / ana.f_ref_hz - 0.02) begin
            if (n_rst_narrow == 0)
                $display("  div_rst pulse of %0.3f ns at %0.3f us", $realtime - t_rst_edge, $realtime * 1.0e-3);
            n_rst_narrow++;
        end
        if ($realtime != t_fall && rst_n) n_rst_offedge++;
        t_rst_edge = $realtime;
    end
    always @(div_sel) if (started) begin
        #0.01;
        if (div_rst !== 1'b1) n_sel_bad++;
    end
    // the restart landing (DR-25): DIV - REF at the first REF rise after each release, with the
    // landing index and the state there; the releases into ACQUIRE are the landings that count
    localparam int NLAND = 64;
    real    land_err [0:NLAND-1];
    int     land_n [0:NLAND-1], land_st [0:NLAND-1];
    int     n_land = 0, n_land_acq = 0, n_land_over = 0;
    real    land_worst = 0.0;
    bit     land_pend = 1'b0;
    always @(negedge div_rst) if (started) land_pend = 1'b1;
    always @(posedge ref_clk) if (land_pend) begin
        #0.01;
        land_pend = 1'b0;
        if (n_land < NLAND) begin
            land_err[n_land] = ana.phase_err_ps; land_n[n_land] = ana.n_land; land_st[n_land] = st;
        end
        n_land++;
        if (st == S_ACQ) begin
            n_land_acq++;
            if ((ana.phase_err_ps > 0 ? ana.phase_err_ps : -ana.phase_err_ps) > (land_worst > 0 ? land_worst : -land_worst))
                land_worst = ana.phase_err_ps;
            if (ana.phase_err_ps > 300.0 || ana.phase_err_ps < -300.0) n_land_over++;
        end
    end

    task automatic common_checks();
        check(n_unknown == 0, $sformatf("no unknown (X or Z) output after reset (%0d cycles had one)", n_unknown));
        check(n_badtherm == 0 && ana.code_errs == 0,
              $sformatf("fine lines always a thermometer code, codes in range (%0d, model %0d)",
                        n_badtherm, ana.code_errs));
        check(n_clken_search == 0, "the fabric clock is off whenever a search runs (DR-5)");
        check(n_divrel_bad == 0, "div_rst released on a REF fall (DR-3)");
        check(n_rst_narrow == 0 && n_rst_offedge == 0 && n_sel_bad == 0,
              $sformatf("div_rst from one flop: %0d edges, each on a REF fall, none within a REF cycle of the last; div_sel only while div_rst is high (%0d, %0d, %0d bad)",
                        n_rst_edges, n_rst_narrow, n_rst_offedge, n_sel_bad));
        if (n_land_acq > 0 && tcase != "random_regs")
            check(n_land_over == 0, $sformatf("every restart into ACQUIRE lands within 300 ps of REF (%0d, the worst %0.1f ps)",
                                              n_land_acq, land_worst));
    endtask

    // ---------------------------------------------------------------- common steps
    // Power-up as a product's boot does it: reset, and every register at its default (the logic
    // measures the fine gain itself after the search and scales the gains and KF_INV, DR-28).
    task automatic power_up();
        rst_n = 1'b0;
        #10 rst_n = 1'b1;
        started = 1'b1;
    endtask
    // wait for `lock` at most max_us; returns the time waited (us), or -1
    task automatic wait_lock(input real max_us, output real t_us);
        real t0;
        t0 = $realtime;
        t_us = -1.0;
        while ($realtime - t0 < max_us * 1.0e3) begin
            @(negedge ref_clk);
            if (lock) begin t_us = ($realtime - t0) * 1.0e-3; return; end
        end
    endtask
    task automatic wait_state(input int s, input real max_us, output bit ok);
        real t0;
        t0 = $realtime;
        ok = 1'b0;
        while ($realtime - t0 < max_us * 1.0e3) begin
            @(negedge ref_clk);
            if (st == s) begin ok = 1'b1; return; end
        end
    endtask
    // phase error statistics over n REF cycles
    task automatic phase_stats(input int n, output real rms, output real pk);
        real s2;
        s2 = 0.0; pk = 0.0;
        repeat (n) begin
            @(posedge ref_clk); #0.01;
            s2 += ana.phase_err_ps * ana.phase_err_ps;
            if (ana.phase_err_ps > pk || -ana.phase_err_ps > pk)
                pk = (ana.phase_err_ps > 0) ? ana.phase_err_ps : -ana.phase_err_ps;
        end
        rms = $sqrt(s2 / n);
    endtask
    // lock in preset mode at the band and code that hold the target
    task automatic preset_lock(output int band);
        real t;
        band = best_band();
        wr(5'h00, 16'h0000);                                    // enable off
        wr(5'h04, {2'b0, 6'($rtoi(need_code(band) + 0.5)), 1'b0, 7'(band)});
        wr(5'h00, 16'h0003);                                    // enable, preset mode
        wait_lock(60.0, t);
        check(t > 0.0, $sformatf("preset mode: lock in band %0d after %0.2f us", band, t));
    endtask
    task automatic show_state(input string what);
        $display("  %s: state %0d coarse %0d code %0d integ %0.2f lock %b lol %b clk_en %b fail %0d searches %0d handovers %0d",
                 what, st, coarse, dut.code, dut.integral / 256.0, lock, lol, clk_en,
                 dut.fail_code, dut.n_search, dut.n_handover);
    endtask

    // the sign of a frequency offset that moves the integrator toward the middle of its range
    function automatic real to_middle();
        return (dut.integral < 14'(32 * 256)) ? -1.0 : 1.0;
    endfunction

    // a linear ramp of the model's frequency offset, in fine units a REF cycle
    task automatic ramp_units(input real per_cycle, input int n);
        repeat (n) begin
            @(posedge ref_clk);
            ana.force_units = ana.force_units + per_cycle;
        end
    endtask

    // ================================================================ cases
    task automatic case_reset_x();
        logic [15:0] d;
        int bad;
        // during reset: every output and every register known, the divider held, no lock
        #3;
        check(!out_unknown(),
              "in reset: no unknown output");
        bad = 0;
        for (int a = 0; a < 32; a++) begin
            reg_addr = 5'(a); #0.1;
            if ($isunknown(reg_rdata)) bad++;
        end
        check(bad == 0, "in reset: every register reads a known value");
        check(div_rst && !clk_en && !lock && !lol, "in reset: divider held, no clk_en, lock, lol");
        rst_n = 1'b1; started = 1'b1;
        rd(5'h00, d); check(d == 16'h0001, $sformatf("CTRL default 0x%04h", d));
        rd(5'h01, d); check(d == {8'd24, 8'd3}, "GAIN_ACQ default beta 3, alpha 24");
        rd(5'h02, d); check(d == {8'd8, 8'd1}, "GAIN_TRK default beta 1, alpha 8");
        rd(5'h04, d); check(d == {8'd32, 8'd64}, "PRESET default 64, 32");
        rd(5'h06, d); check(d == 16'd488, "WIN_SHORT default 488");
        rd(5'h07, d); check(d == 16'd2048, "WIN_LONG default 2048");
        rd(5'h0B, d); check(d == {8'd50, 8'd2}, "LOCK_CFG default 2 units, 100 cycles");
        rd(5'h05, d); check(d == 16'd896, "BIAS_WAIT default 896 (7.2 us; the DCO bias settles to 0.1 % in 5.5 us at slow)");
        cycles(1000);
        check(st == S_SEARCH, "out of reset: BIAS_WAIT then SEARCH by itself");
        // an asynchronous reset in the middle: known at once
        #1.3 rst_n = 1'b0;
        #0.5;
        check(!out_unknown() && st == S_RESET,
              "a reset between clock edges: outputs known at once, state RESET");
        #20 rst_n = 1'b1;
        cycles(100);
        common_checks();
    endtask

    task automatic case_cold();
        real t, rms, pk, nc;
        int b;
        power_up();
        wait_lock(150.0, t);
        check(t > 0.0 && t <= 100.0, $sformatf("cold start on the register defaults: lock after %0.2f us (row cold_start: <= 100, model)", t));
        show_state("locked");
        b = coarse;
        nc = need_code(b);
        check(st == S_TRACK && clk_en && dut.n_search == 1,
              "cold start: TRACK, clk_en, one search");
        check(nc >= 0.0 && nc <= 63.0,
              $sformatf("the band found (%0d) holds the target (its code %0.2f)", b, nc));
        phase_stats(512, rms, pk);
        check(rms < 5.0, $sformatf("in lock: phase error %0.2f ps rms, %0.2f ps peak over 512 cycles", rms, pk));
        $display("  steps: toward faster %0.2f (learnt %b, true %0.2f), toward slower %0.2f (learnt %b, true %0.2f)",
                 dut.step_f / 256.0, dut.learned[0], -true_step(b, faster(b), nc),
                 dut.step_s / 256.0, dut.learned[1], true_step(b, slower(b), nc));
        // measured by a re-lock: within 2 units; else the counted estimate from the locked code:
        // within one long-window count (KF_INV in use, measured) and a unit
        begin
            real e_f, e_s, one;
            one = dut.kf_inv_use / 256.0 + 1.0;
            e_f = dut.step_f / 256.0 + true_step(b, faster(b), nc);
            e_s = dut.step_s / 256.0 - true_step(b, slower(b), nc);
            if (dut.learned[0]) check(e_f * e_f < 4.0, "LEARN: the faster pair's step measured within 2 units");
            else check(e_f * e_f <= one * one, $sformatf("the faster pair's counted step within %0.2f units (%+0.2f)", one, e_f));
            if (dut.learned[1]) check(e_s * e_s < 4.0, "LEARN: the slower pair's step measured within 2 units");
            else check(e_s * e_s <= one * one, $sformatf("the slower pair's counted step within %0.2f units (%+0.2f)", one, e_s));
        end
        cycles(2000);
        check(lock && !lol, "lock holds, no loss of lock, over 2000 more cycles");
        common_checks();
    endtask

    // code 1: every band's code 63 below the target (by 20 units); code 2: every band's code 0
    // above it. The offset comes from this corner's table.
    task automatic case_fail(input int code);
        bit ok;
        real units, u;
        ana.force_units = 0.0;
        units = (code == 1) ? 1.0e9 : -1.0e9;
        for (int c = 0; c < 128; c++) begin
            u = need_code(c);                        // the code for the target with no offset
            if (code == 1 && u - 63.0 - 20.0 < units) units = u - 63.0 - 20.0;
            if (code == 2 && u + 20.0 > units) units = u + 20.0;
        end
        ana.force_units = units;
        power_up();
        wait_state(S_FAIL, 150.0, ok);
        check(ok && dut.fail_code == code,
              $sformatf("target outside every band (%0.0f units): FAIL with code %0d (got %0d)",
                        units, code, dut.fail_code));
        cycles(2000);
        check(st == S_FAIL && !lock && !clk_en, "FAIL holds: no lock, no clk_en, no wandering");
        if (code == 1) begin                        // (once: the restart does not depend on the code)
            wr(5'h00, 16'h0009);                    // restart: searches again, fails again
            wait_state(S_SEARCH, 10.0, ok);             // through BIAS_WAIT (896 cycles, 7.2 us)
            check(ok, "CTRL.restart leaves FAIL for a new search");
            wait_state(S_FAIL, 150.0, ok);
            check(ok && dut.fail_code == code, "and ends in FAIL again with the same code");
        end
        common_checks();
    endtask

    task automatic case_reset_mid();
        real t, nc;
        bit ok;
        power_up();
        #25000;                                    // 25 us: in SEARCH, some decisions made
        check(st == S_SEARCH, "25 us after reset: searching");
        rst_n = 1'b0;
        #30;
        check(st == S_RESET && div_rst && !clk_en && !lock &&
              !out_unknown(),
              "reset in the middle of a search: RESET, known outputs, divider held");
        power_up();                                 // the boot again (registers reset)
        wait_lock(150.0, t);
        nc = need_code(coarse);
        check(t > 0.0 && t <= 100.0 && nc >= 0.0 && nc <= 63.0,
              $sformatf("after it, a clean cold start: lock after %0.2f us, band %0d (code %0.2f)",
                        t, coarse, nc));
        common_checks();
    endtask

    // DR-11: both long counts of the last decision read one count low; the band chosen by
    // containment must still hold the target, so the loop locks after one search.
    task automatic case_dr11();
        real t, nc, base;
        int nlow = 0;
        base = 0.0;
        // the target 0.9 MHz below the midpoint of two bands' code-32 frequencies (as the
        // review's case), for the pair around the band nearest the target
        begin
            int b;
            real fm;
            b = best_band();
            fm = 0.5 * (ana.f32[b] + ana.f32[b + 1]);
            // target = fm - 0.9 MHz: shift every band by units u so that f32 + u kf moves fm
            base = (ana.div_ratio * ana.f_ref_hz + 0.9e6 - fm) / ana.kf[b];
            ana.force_units = base;
        end
        power_up();
        fork
            begin : lowering
                forever begin
                    @(negedge ref_clk);
                    #0.1;
                    if (dut.u_bs.st == 3'd3 /*EVAL*/ && dut.u_bs.ev == 2'd0) begin
                        dut.u_bs.c1 = dut.u_bs.c1 - 20'd1;
                        dut.u_bs.c2 = dut.u_bs.c2 - 20'd1;
                        nlow++;
                    end
                end
            end
            begin
                wait_lock(150.0, t);
                disable lowering;
            end
        join
        nc = need_code(coarse);
        check(nlow == 1, "both long counts of the last decision lowered by one count");
        check(t > 0.0 && dut.n_search == 1 && nc >= 0.0 && nc <= 63.0,
              $sformatf("DR-11: lock after %0.2f us, one search, band %0d holds the target (code %0.2f)",
                        t, coarse, nc));
        common_checks();
    endtask

    // a wrong band (an upset of the band register) recovered through loss of lock
    task automatic case_wrong_band();
        real t, nc;
        int b0, b1;
        bit saw_lol = 0;
        power_up();
        wait_lock(150.0, t);
        check(t > 0.0, "locked before the upset");
        b0 = coarse;
        b1 = (b0 > 63) ? b0 - 12 : b0 + 12;
        $display("  band %0d forced to %0d (%0.1f MHz away)", b0, b1, (ana.f32[b1] - ana.f32[b0]) * 1e-6);
        @(posedge ref_clk);
        dut.u_pi.coarse_q = 7'(b1);
        fork
            begin : watch
                forever begin @(negedge ref_clk); if (lol) saw_lol = 1; end
            end
            begin
                // far off, DIV slips cycles: the run and rail rules may see it (at small fine
                // gains) or only the counter check (long windows back to back): a new search
                // within 40 us, the fabric clock off while it runs (the monitor)
                real t0;
                t0 = $realtime;
                while (dut.n_search < 2 && $realtime - t0 < 40.0e3) @(negedge ref_clk);
                check(dut.n_search == 2 && lol && !lock,
                      $sformatf("lol raised and a new search %0.2f us after the upset",
                                ($realtime - t0) * 1.0e-3));
                wait_lock(200.0, t);
                disable watch;
            end
        join
        nc = need_code(coarse);
        show_state("recovered");
        check(saw_lol && dut.n_search == 2, "loss of lock raised and one new search run");
        check(t > 0.0 && nc >= 0.0 && nc <= 63.0,
              $sformatf("recovered: lock again %0.2f us later in band %0d (code %0.2f)", t, coarse, nc));
        check(lol, "lol stays set (sticky) until cleared");
        wr(5'h00, 16'h0011);
        cycles(2);
        check(!lol, "CTRL.lol_clear clears it");
        common_checks();
    endtask

    // the gear shift: after gear_rev sign reversals, from the acquisition to the tracking gains
    task automatic case_gear();
        int band, nrev;
        bit s_prev, ok_beta_acq, ok_beta_trk;
        logic [15:0] d;
        power_up();
        wr(5'h00, 16'h0000);
        wr(5'h03, 16'd12);                          // 12 reversals
        wr(5'h01, {dut.alpha_acq, 8'd5});           // beta_acq 5 (to tell the gains apart)
        // the gear shift alone: no handover and no step learning, whose reloads restart the
        // filter's count of reversals (at fast the acquisition from 6 units off reached the
        // handover threshold, and the count restarted at the reload)
        wr(5'h0C, 16'h8000 | {2'b0, 6'd59, 2'b0, 6'd4});
        wr(5'h0D, {2'b01, 6'd8, 8'd6});
        band = best_band();
        wr(5'h04, {2'b0, 6'($rtoi(need_code(band) + 0.5)), 1'b0, 7'(band)});
        // 6 units off, toward the middle of the range: a run first, then reversals
        ana.force_units = (need_code(band) < 32.0) ? -6.0 : 6.0;
        wr(5'h00, 16'h0003);
        @(negedge ref_clk);                         // the load
        nrev = 0; s_prev = dut.u_pi.sign_q; ok_beta_acq = 1; ok_beta_trk = 1;
        while (!dut.tracking && nrev < 100) begin
            @(negedge ref_clk); #0.1;
            if (dut.u_pi.sign_q != s_prev && !dut.tracking) nrev++;
            s_prev = dut.u_pi.sign_q;
            if (!dut.tracking && dut.code > 5 && dut.code < 58 &&
                dut.code != ((dut.integral + 128) >> 8) + (dut.u_pi.sign_q ? -5 : 5)) ok_beta_acq = 0;
        end
        check(dut.tracking && nrev == 11, $sformatf("gear shift at the 12th reversal (%0d counted before it)", nrev));
        check(ok_beta_acq, "before it: code = integral +- beta_acq (5)");
        repeat (50) begin
            @(negedge ref_clk); #0.1;
            if (dut.code > 1 && dut.code < 62 &&
                dut.code != ((dut.integral + 128) >> 8) + (dut.u_pi.sign_q ? -dut.beta_trk : dut.beta_trk)) begin
                if (ok_beta_trk) $display("  tracking: code %0d integral %0.3f sign %b state %0d", dut.code, dut.integral / 256.0, dut.u_pi.sign_q, st);
                ok_beta_trk = 0;
            end
        end
        check(ok_beta_trk, $sformatf("after it: code = integral +- beta_trk (%0d), the integrator carried over", dut.beta_trk));
        common_checks();
    endtask

    // DR-12: a handover with the pair's step 15 units wrong; the re-lock measures the step, and
    // the handover back uses the measured one
    task automatic case_handover();
        real t, s_true, rms, pk1, pk2;
        int b0, n0;
        logic [15:0] d;
        power_up();
        wait_lock(150.0, t);
        check(t > 0.0, "locked before the handover");
        b0 = coarse;
        s_true = true_step(b0, slower(b0), 4.0);
        wr(5'h0F, 16'($rtoi((s_true + 15.0) * 256.0)));
        $display("  band %0d: true step to the slower band %0.2f units; STEP_S written %0.2f",
                 b0, s_true, s_true + 15.0);
        // raise the DCO slowly: the integrator falls to the lower threshold
        n0 = dut.n_handover;
        while (dut.n_handover == n0 && ana.force_units < 80.0) ramp_units(0.006, 50);
        @(negedge ref_clk); #1;        // the filter takes the band one REF fall after the count
        check(dut.n_handover == n0 + 1 && coarse == slower(b0), "handover to the slower band");
        phase_stats(600, rms, pk1);
        wait (!dut.u_seq.ho_pend);
        cycles(2);
        $display("  after the wrong handover: phase error peak %0.1f ps; step learnt %0.2f (true %0.2f)",
                 pk1, dut.step_f / 256.0, s_true);
        check((dut.step_f / 256.0 - s_true) ** 2 < 4.0 && dut.learned[0],
              "the re-lock measured the pair's step within 2 units (DR-12)");
        wait_lock(20.0, t);
        check(t >= 0.0, "lock again after the wrong handover");
        // lower the DCO slowly: the integrator rises to the upper threshold; back by the
        // measured step
        n0 = dut.n_handover;
        while (dut.n_handover == n0 && ana.force_units > -80.0) ramp_units(-0.006, 50);
        @(negedge ref_clk); #1;
        check(dut.n_handover == n0 + 1 && coarse == b0, "handover back to the first band");
        phase_stats(600, rms, pk2);
        check(pk2 < 20.0 && pk2 < pk1 / 4.0,
              $sformatf("with the measured step the handover's phase hit is %0.1f ps (wrong step: %0.1f ps)",
                        pk2, pk1));
        check(lock, "lock held through the handover with the measured step");
        common_checks();
    endtask

    // DR-15, rule 1: the integrator's spread over a window (a slow frequency ramp, no long run)
    task automatic case_lock_spread();
        int band;
        real dir;
        bit saw_run = 0, dropped = 0;
        power_up();
        preset_lock(band);
        wr(5'h0B, {8'd255, 8'd2});                 // runs up to 510 cycles allowed: this rule alone
        cycles(600);
        check(lock && !lol, "locked and steady");
        dir = to_middle();
        fork
            begin : mon
                forever begin @(negedge ref_clk); if (dut.u_ld.run_long) saw_run = 1; end
            end
            begin
                repeat (6) begin
                    ramp_units(0.012 * dir, 256);   // 3 units a window, the signs still alternating
                    if (!lock) dropped = 1;
                end
                disable mon;
            end
        join
        $display("  dropped %b lol %b long run seen %b; integrator %0.2f, handovers %0d", dropped,
                 lol, saw_run, dut.integral / 256.0, dut.n_handover);
        check(dropped && lol && !saw_run && dut.n_handover == 0,
              "a 3-unit integrator spread in a window drops lock and raises lol");
        common_checks();
    endtask

    // DR-15, rule 2: a run of equal signs longer than about 100 cycles (a 5-unit step)
    task automatic case_lock_run();
        int band, n;
        power_up();
        preset_lock(band);
        wr(5'h0B, {8'd50, 8'd15});                 // spread limit 15 units: this rule alone
        cycles(600);
        check(lock && !lol, "locked and steady");
        @(posedge ref_clk);
        ana.force_units = ana.force_units + 5.0 * to_middle();
        n = 0;
        while (lock && n < 1000) begin @(negedge ref_clk); n++; end
        check(!lock && lol && n <= 150 && dut.n_handover == 0,
              $sformatf("a 5-unit frequency step: a long run drops lock after %0d cycles (<= 150)", n));
        common_checks();
    endtask

    // DR-15: the integrator at a rail (handover off)
    task automatic case_lock_rail();
        int band, n;
        bit saw_rail = 0;
        power_up();
        preset_lock(band);
        wr(5'h0C, 16'h8000 | {8'd59, 8'd4});     // handover off
        wr(5'h0B, {8'd255, 8'd15});                // spread 15 units, runs 510: this rule alone
        cycles(600);
        check(lock && !lol, "locked and steady, handover off");
        n = 0;
        while (lock && n < 20000) begin
            ramp_units(0.01 * -to_middle(), 1); n++;
            if (dut.u_ld.rail) saw_rail = 1;
        end
        check(!lock && lol && saw_rail, $sformatf("the integrator at a rail drops lock, raises lol (%0d cycles)", n));
        common_checks();
    endtask

    // DR-5: the die warms from 27 to 110 C in TRACK (the model's own slope), at 1.25 fine units
    // a 256-cycle window (a lock window tolerates 2; a real die drifts 10^4 times slower): band
    // handovers, lock held, no loss of lock, no search; the largest |DIV - REF| printed.
    task automatic case_ramp();
        real t, pk, e, units, from;
        int n0, nho, nsteps;
        power_up();
        wait_lock(150.0, t);
        check(t > 0.0, "locked before the ramp");
        n0 = dut.n_handover;
        pk = 0.0;
        from = ana.temp_c;
        units = ana.div_ratio * ana.f_ref_hz * (ana.tc1 < 0 ? -ana.tc1 : ana.tc1) * (110.0 - from)
                / ana.kf[coarse];
        nsteps = $rtoi(units * 256.0 / 1.25);
        for (int k = 0; k < nsteps; k++) begin
            @(posedge ref_clk);
            ana.temp_c = from + (110.0 - from) * (k + 1) / nsteps;
            #0.01;
            e = (ana.phase_err_ps < 0) ? -ana.phase_err_ps : ana.phase_err_ps;
            if (e > pk) pk = e;
        end
        nho = dut.n_handover - n0;
        $display("  ramp %0.0f -> 110 C over %0d cycles (%0.1f units): %0d handovers, largest |DIV - REF| %0.1f ps, learnt %b",
                 from, nsteps, units, nho, pk, dut.learned);
        check(nho > 0 || units < 40.0, "the ramp needed band handovers (or stayed inside one band)");
        check(!lol && lock && dut.n_search == 1, "lock held through the ramp: no loss of lock, no new search");
        common_checks();
    endtask

    // the band counter's clock missing (a dead divider tap): FAIL with code 4, never a hang
    task automatic case_no_cnt_clk();
        bit ok;
        force dut.cnt_clk = 1'b0;
        power_up();
        wait_state(S_FAIL, 20.0, ok);
        check(ok && dut.fail_code == 4 && !lock && !clk_en,
              $sformatf("no cnt_clk: FAIL with code 4 (got %0d) within 20 us", dut.fail_code));
        release dut.cnt_clk;
        common_checks();
    endtask

    // random register writes (seeded) never drive a code out of range nor hang the sequencer
    task automatic case_random_regs();
        real t, nc;
        int seed = 7;
        logic [15:0] d;
        void'($value$plusargs("seed=%d", seed));
        void'($urandom(seed));
        power_up();
        for (int i = 0; i < 400; i++) begin
            cycles(1 + $urandom % 200);
            d = 16'($urandom);
            wr(5'($urandom % 32), d);
        end
        show_state("after 400 random writes");
        // the defaults written back, then a restart: the loop must lock
        wr(5'h01, {8'd24, 8'd3}); wr(5'h02, {8'd8, 8'd1}); wr(5'h03, 16'd8);
        wr(5'h05, 16'd896); wr(5'h06, 16'd488); wr(5'h07, 16'd2048); wr(5'h08, 16'd32);
        wr(5'h09, 16'h0220); wr(5'h0A, 16'd2048); wr(5'h0B, {8'd50, 8'd2});
        wr(5'h0C, {8'd59, 8'd4}); wr(5'h0D, {2'b11, 6'd8, 8'd6});
        wr(5'h00, 16'h0019);                       // enable, restart, lol_clear
        wait_lock(150.0, t);
        nc = need_code(coarse);
        check(t > 0.0 && nc >= 0.0 && nc <= 63.0,
              $sformatf("defaults and a restart after them: lock after %0.2f us in band %0d", t, coarse));
        common_checks();
    endtask

    // DR-28: the model's unit gain at `factor` times the default's 115 kHz (every band, no rise
    // across the codes): cold start on the register defaults to lock, and the measured KF_INV
    // and the scaled gains read back within 10 % of the ideal (model/loop_gains.py gains_for():
    // the base set times 115 kHz / kf; a beta within half a unit, its rounding, where 10 % of it
    // is less)
    task automatic case_gain(input real factor);
        real t, kf, sc, ideal, got;
        logic [15:0] d;
        #1;
        kf = factor * 115.0e3;
        for (int c = 0; c < 128; c++) begin
            ana.kf[c] = (ana.kf[c] < 0.0) ? -kf : kf;
            ana.nl[c] = 0.0;
        end
        power_up();
        wait_lock(150.0, t);
        check(t > 0.0 && t <= 100.0, $sformatf("unit gain %0.1f kHz (x %0.1f): cold start on the defaults, lock after %0.2f us",
                                              kf * 1e-3, factor, t));
        check(st == S_TRACK && clk_en && dut.n_search == 1, "TRACK, clk_en, one search");
        sc = 115.0e3 / kf;
        rd(5'h1B, d);
        check(d[3] == 1'b1, $sformatf("the gain measured (%0d counts between fine 32 and the second code)", d[15:4]));
        rd(5'h18, d);
        ideal = 256.0 * (4.0 * ana.f_ref_hz / 2048.0) / kf;
        got = d;
        check(got > 0.9 * ideal && got < 1.1 * ideal,
              $sformatf("KF_INV measured %0.3f, ideal %0.3f units a long-window count (%+0.1f %%)",
                        got / 256.0, ideal / 256.0, 100.0 * (got / ideal - 1.0)));
        rd(5'h19, d);
        check_gain("beta_acq", d[3:0], 3.0 * sc);
        check_gain("alpha_acq", d[15:8], 24.0 * sc);
        rd(5'h1A, d);
        check_gain("beta_trk", d[3:0], 1.0 * sc);
        check_gain("alpha_trk", d[15:8], 8.0 * sc);
        rd(5'h01, d);
        check(d == {8'd24, 8'd3}, "GAIN_ACQ itself unchanged (the base set)");
        // the scaling switched off: the base set is in use
        wr(5'h00, 16'h0041);
        rd(5'h19, d);
        check(d == {8'd24, 8'd3} && dut.kf_inv_use == 16'h0220,
              "CTRL.gain_cal_off: the registers' own gains and KF_INV in use");
        wr(5'h00, 16'h0001);
        cycles(600);
        check(lock && !lol, "lock holds");
        common_checks();
    endtask
    task automatic check_gain(input string name, input int got, input real ideal);
        real tol;
        tol = (0.1 * ideal > 0.5) ? 0.1 * ideal : 0.5;
        check(got - ideal <= tol && ideal - got <= tol,
              $sformatf("%s in use %0d, ideal %0.2f (within %0.2f)", name, got, ideal, tol));
    endtask

    // DR-25, DR-3: the restart landing. A cold start: three trial restarts (a binary search over
    // the index), each read from the detector's sign, then the final restart into ACQUIRE at
    // the index where the sign flips, its first DIV edge within 300 ps of REF. Then the
    // divider's restart delay moved 2.3 DCO cycles toward the other end of the indices (a die at
    // another corner) and a new search: the index follows and the landing holds.
    task automatic show_landings(input int from, output int nfin, output int ntr, output bit order_ok);
        int n_fin;
        n_fin = -1; ntr = 0; order_ok = 1;
        for (int i = from; i < n_land && i < NLAND; i++)
            if (land_st[i] == S_ACQ) n_fin = land_n[i];
        for (int i = from; i < n_land && i < NLAND; i++) begin
            $display("  restart %0d: index %0d, DIV - REF %0.1f ps, state %0d", i, land_n[i], land_err[i], land_st[i]);
            if (land_st[i] == S_FINE) begin
                ntr++;
                // every trial below the index kept came early, every one at or above it late
                if (n_fin >= 0 && land_n[i] < n_fin && land_err[i] >= ana.pd_tie_ps) order_ok = 0;
                if (n_fin >= 0 && land_n[i] >= n_fin && land_err[i] < ana.pd_tie_ps) order_ok = 0;
            end
        end
        nfin = n_fin;
    endtask
    task automatic case_landing();
        real t, e;
        int n1, n2, ntr, from;
        real shift;
        bit ok, order_ok;
        logic [15:0] d;
        power_up();
        wait_lock(150.0, t);
        check(t > 0.0, $sformatf("cold start: lock after %0.2f us", t));
        show_landings(0, n1, ntr, order_ok);
        rd(5'h1B, d);
        check(ntr == 3 && n1 >= 0 && d[2:0] == 3'(n1),
              $sformatf("three trial restarts, then the final one at index %0d (LAND reads %0d)", n1, d[2:0]));
        check(order_ok, "the index kept is where the detector's sign flips");
        check(n_land_acq == 1 && n_land_over == 0,
              $sformatf("the first DIV edge after the final restart lands %0.1f ps from REF (<= 300)", land_worst));
        from = n_land;
        shift = (n1 <= 3) ? -2.3 : 2.3;
        ana.div_restart_cycles = ana.div_restart_cycles + shift;
        land_worst = 0.0;
        wr(5'h00, 16'h0009);                       // restart: a new search and landing
        wait_state(S_SEARCH, 20.0, ok);
        wait_lock(150.0, t);
        check(t > 0.0, $sformatf("restart delay %+0.1f DCO cycles: lock again after %0.2f us", shift, t));
        show_landings(from, n2, ntr, order_ok);
        // (the retiming's wait, uniform over a DCO cycle, differs from one restart to the next)
        check(ntr == 3 && order_ok && n2 >= 0 &&
              ((shift < 0.0) ? (n2 >= n1 + 1 && n2 <= n1 + 3) : (n2 <= n1 - 1 && n2 >= n1 - 3)),
              $sformatf("the index follows: %0d, from %0d (1 to 3 the other way)", n2, n1));
        check(n_land_over == 0, $sformatf("and lands %0.1f ps from REF (<= 300)", land_worst));
        common_checks();
    endtask

    // DR-22: every state change that touches div_rst, in normal and preset mode; the monitors
    // (common_checks) fail any pulse narrower than a REF cycle, any edge off a REF fall and any
    // div_sel change while the divider runs
    task automatic case_divrst();
        real t;
        bit ok;
        int band, e0, nh;
        power_up();                                 // RESET, BIAS_WAIT, SEARCH, FINE (gain
        wait_lock(150.0, t);                        // count, landing trials), ACQUIRE, TRACK
        check(t > 0.0 && n_land >= 4, $sformatf("normal mode: lock after %0.2f us, %0d restarts", t, n_land));
        wr(5'h00, 16'h0009);                        // restart from TRACK (normal mode)
        cycles(2);
        check(div_rst && st != S_TRACK, "restart from TRACK in normal mode: the divider held");
        wait_state(S_ACQ, 150.0, ok);
        check(ok, "and through BIAS_WAIT, SEARCH and FINE to ACQUIRE again");
        wr(5'h00, 16'h0000);                        // enable low (normal mode)
        cycles(2);
        check(div_rst && st == S_RESET, "enable low: RESET, the divider held");
        preset_lock(band);                          // preset mode from RESET: the divider runs
        cycles(300);
        e0 = n_rst_edges; nh = 0;
        fork
            begin : hi_watch
                forever begin @(posedge div_rst); nh++; end
            end
            begin
                wr(5'h00, 16'h000B);                // restart from TRACK in preset mode
                cycles(20);
                check(st == S_ACQ || st == S_TRACK, "restart in preset mode: RESET, then ACQUIRE");
                wr(5'h00, 16'h0002);                // enable low in preset mode
                cycles(4);
                check(st == S_RESET, "enable low in preset mode: RESET");
                wr(5'h00, 16'h0003);
                cycles(20);
                disable hi_watch;
            end
        join
        check(nh == 0 && n_rst_edges == e0, "in preset mode the divider runs through the restart and enable low (no div_rst edge)");
        wr(5'h00, 16'h0000);                        // out of preset mode: held
        cycles(2);
        wr(5'h00, 16'h0001);                        // and a normal cold start again
        wait_lock(150.0, t);
        check(t > 0.0, $sformatf("out of preset mode: a cold start locks after %0.2f us", t));
        common_checks();
    endtask

    initial begin
        if (!$value$plusargs("case=%s", tcase)) $fatal(1, "tb_pll: no +case=NAME");
        if      (tcase == "reset_x")     case_reset_x();
        else if (tcase == "cold")        case_cold();
        else if (tcase == "gain_lo")     case_gain(0.6);
        else if (tcase == "gain_hi")     case_gain(1.4);
        else if (tcase == "landing")     case_landing();
        else if (tcase == "divrst")      case_divrst();
        else if (tcase == "fail_high")   case_fail(1);
        else if (tcase == "fail_low")    case_fail(2);
        else if (tcase == "reset_mid")   case_reset_mid();
        else if (tcase == "dr11")        case_dr11();
        else if (tcase == "wrong_band")  case_wrong_band();
        else if (tcase == "gear")        case_gear();
        else if (tcase == "handover")    case_handover();
        else if (tcase == "lock_spread") case_lock_spread();
        else if (tcase == "lock_run")    case_lock_run();
        else if (tcase == "lock_rail")   case_lock_rail();
        else if (tcase == "random_regs") case_random_regs();
        else if (tcase == "no_cnt_clk")  case_no_cnt_clk();
        else if (tcase == "ramp")        case_ramp();
        else $fatal(1, "tb_pll: unknown case %s", tcase);
        finish();
    end
    // no case runs forever
    initial begin
        #2.0e6;
        check(1'b0, "the case ended within 2 ms of simulated time");
        finish();
    end
endmodule
