// step_top_ctrl: the real-number model's response to the loop bench's phase step (DR-13), with the
// product top rtl/pll_ctrl.sv, as the transistor loop deck runs it.  As the deck's d_cosim shell does, the
// registers are written through pll_ctrl's own port on a private clock before REF starts (CTRL
// to 0, gains, GEAR, PRESET, then CTRL = enable | preset_mode), and pll_ctrl's ref_clk is then
// handed to REF: the sequencer leaves RESET for ACQUIRE and the filter loads its presets at REF's
// first fall.  Plusargs: ncyc, init_err, ref_t0 (>= 200 ns), div_start, preset codes, gains, params;
// one line "cycle K ERR_PS CODE" a REF rise (model/run_model.py run_step reads them).
`timescale 1ns / 1fs
module step_top_ctrl;
    integer ncyc = 64, pc = 64, pf = 32, ba = 3, aa = 24, bt = 1, at = 8, gr = 8;
    real    init_err_ps = 20.0, ref_t0 = 200.0;
    logic   rst_n = 1'b1, loading = 1'b1, lclk = 1'b0, reg_we = 1'b0;
    logic [4:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    wire  [15:0] reg_rdata;
    wire  [6:0]  coarse;
    wire  [63:0] fine;
    wire         div_rst, clk_en, lock, lol, ref_a, early, cnt_clk;
    wire         rclk = loading ? lclk : ref_a;

    pll_ctrl u_ctrl (.ref_clk(rclk), .rst_n, .early, .cnt_clk, .reg_we, .reg_addr, .reg_wdata,
                     .reg_rdata, .coarse, .fine, .div_rst, .clk_en, .lock, .lol);
    // the divider runs free from +div_start (the deck's divider in preset mode)
    pll_analog u_ana (.coarse, .fine, .div_rst(1'b0), .div_sel(3'b000), .ref_clk(ref_a), .early,
                      .cnt_clk);

    task automatic wr(input logic [4:0] a, input logic [15:0] d);
        reg_we = 1'b1; reg_addr = a; reg_wdata = d;
        #4 lclk = 1'b1;
        #4 lclk = 1'b0;                // the port takes it here
        #1 reg_we = 1'b0;
    endtask

    initial begin
        void'($value$plusargs("ncyc=%d", ncyc));
        void'($value$plusargs("init_err=%f", init_err_ps));
        void'($value$plusargs("ref_t0=%f", ref_t0));
        void'($value$plusargs("preset_coarse=%d", pc));
        void'($value$plusargs("preset_fine=%d", pf));
        void'($value$plusargs("beta_acq=%d", ba));
        void'($value$plusargs("alpha_acq=%d", aa));
        void'($value$plusargs("beta_trk=%d", bt));
        void'($value$plusargs("alpha_trk=%d", at));
        void'($value$plusargs("gear_rev=%d", gr));
        #0.1 rst_n = 1'b0;            // a falling edge: the asynchronous resets act
        #0.9 rst_n = 1'b1;
        wr(5'h00, 16'h0000);
        wr(5'h01, {8'(aa), 4'd0, 4'(ba)});
        wr(5'h02, {8'(at), 4'd0, 4'(bt)});
        wr(5'h03, 16'(gr));
        wr(5'h04, {2'd0, 6'(pf), 1'b0, 7'(pc)});
        wr(5'h00, 16'h0003);
        if ($realtime > ref_t0 - 2.0) $fatal(1, "step_top_ctrl: +ref_t0 too early for the register load");
        loading = 1'b0;                // REF (low until ref_t0) takes over
    end

    integer k = 0;
    always @(posedge ref_a) if (!loading) begin
        if (u_ana.code_errs != 0) $fatal(1, "step_top_ctrl: a code out of range at cycle %0d", k);
        $display("cycle %0d %.4f %0d", k, u_ana.phase_err_ps, u_ana.fine_code);
        k++;
        if (k >= ncyc) $finish;
    end
endmodule
