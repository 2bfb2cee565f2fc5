// Self-checking bench of pi_filter and therm_dec (through the d_cosim wrapper ctrl_cosim, so
// that the wrapper's field order is checked too). Prints "N passed, N failed"; exits non-zero
// on a failure ($fatal). Run: bash tb/rtl/run.sh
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

        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "logic bench failed");
        $finish;
    end
endmodule
