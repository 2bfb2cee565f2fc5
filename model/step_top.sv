// step_top: the phase-step response of the loop in preset mode, as the loop bench's transistor
// deck runs it: the same logic (rtl/ctrl_cosim.sv: pi_filter + therm_dec, FINE_SLOWS = 0) around
// pll_analog, codes held at the presets until 2 ns before REF's first rise, the first DIV rise
// init_err ps after it (positive: DIV late).  Prints, for cycles 0 .. ncyc-1, the phase error at
// the detector (DIV - REF, ps) at each REF rise and the fine code in effect there:
//   cycle K ERR_PS CODE
// Plusargs: +params= (pll_analog's file) +ncyc= +init_err= +ref_t0= +preset_coarse= +preset_fine=
// +beta_acq= +alpha_acq= +beta_trk= +alpha_trk= +gear_rev= (and pll_analog's own).
// model/run_model.py builds and runs it.
`timescale 1ns / 1fs
module step_top;
    integer ncyc = 64, pc = 64, pf = 32, ba = 3, aa = 24, bt = 1, at = 8, gr = 8;
    real    init_err_ps = 20.0, ref_t0 = 20.0;
    logic   rst_n = 1'b1, preset_mode = 1'b1;
    wire    ref_clk, early, cnt_clk;
    logic [46:0] din;
    wire  [79:0] dout;

    assign din = {ref_clk, early, rst_n, preset_mode, 1'b0, 7'(pc), 6'(pf),
                  4'(ba), 4'(bt), 8'(aa), 8'(at), 5'(gr)};
    ctrl_cosim u_ctrl (.din2(din[46:32]), .din1(din[31:16]), .din0(din[15:0]),
                       .dout4(dout[79:64]), .dout3(dout[63:48]), .dout2(dout[47:32]),
                       .dout1(dout[31:16]), .dout0(dout[15:0]));
    pll_analog u_ana (.coarse(dout[79:73]), .fine(dout[72:9]), .div_rst(1'b0),
                      .ref_clk(ref_clk), .early(early), .cnt_clk(cnt_clk));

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
        #(ref_t0 - 3.0) preset_mode = 1'b0;
    end

    integer k = 0;
    always @(posedge ref_clk) begin
        if (u_ana.code_errs != 0) $fatal(1, "step_top: a code out of range at cycle %0d", k);
        $display("cycle %0d %.4f %0d", k, u_ana.phase_err_ps, u_ana.fine_code);
        k++;
        if (k >= ncyc) $finish;
    end
endmodule
