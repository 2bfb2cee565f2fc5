// tb_cosim: the d_cosim shell (tb/cosim/pll_ctrl_cosim.sv) as the loop deck drives it: the deck's
// reset pulse, the load clock (one pulse a register pair, 1.05 ns on, 0.25 ns apart, as
// tb/cosim/regs.py load_clock), REF running from 2 ns with pmode high (the open-loop segment:
// codes held), pmode released 2 ns before a REF rise, then the detector's decisions alternating. Run in a folder holding the regs.hex that tb/rtl/run.py writes with
// tb/cosim/regs.py: preset mode, coarse 70, fine 40, beta_acq 3, alpha_acq 24, gear 8.
`timescale 1ns / 1ps
module tb_cosim;
    logic ref_in = 1'b0, early = 1'b0, rst_n = 1'b1, pmode = 1'b1, ld_clk = 1'b0;
    int   pulses = 6;               // the file's pairs (tb/rtl/run.py passes +pulses=N)
    wire [6:0]  dout5;
    wire [15:0] dout4, dout3, dout2, dout1, dout0;
    pll_ctrl_cosim dut (.din0({ref_in, early, rst_n, pmode, 1'b0, ld_clk}), .dout5, .dout4, .dout3, .dout2,
                        .dout1, .dout0);
    wire [86:0] dout = {dout5, dout4, dout3, dout2, dout1, dout0};
    wire [6:0]  coarse  = dout[86:80];
    wire [63:0] fine    = dout[79:16];
    wire        div_rst = dout[15];
    wire [2:0]  div_sel = dout[14:12];
    wire [5:0]  code    = dout[8:3];
    wire [2:0]  st      = dout[2:0];

    int passed = 0, failed = 0;
    task automatic check(input bit ok, input string what);
        if (ok) begin passed++; $display("PASS: %s", what); end
        else begin failed++; $display("FAIL: %s (t = %0.3f ns)", what, $realtime); end
    endtask

    initial begin
        void'($value$plusargs("pulses=%d", pulses));
        fork
            begin #2; forever begin ref_in = 1'b1; #4 ref_in = 1'b0; #4; end end
            begin #1.05; repeat (pulses) begin ld_clk = 1'b1; #0.125 ld_clk = 1'b0; #0.125; end end
        join_none
        #0.11 rst_n = 1'b0;
        #0.89 rst_n = 1'b1;
        #40;
        check(!$isunknown(dout5) && !$isunknown(dout4) && !$isunknown(dout3) &&
              !$isunknown(dout2) && !$isunknown(dout1) && !$isunknown(dout0),
              "after the deck's reset and the load: every output word known");
        check(coarse == 70 && code == 40 && fine == (64'd1 << 40) - 64'd1 && st == 3'd0,
              $sformatf("pmode high, REF running: the preset codes held (coarse %0d, code %0d), state RESET (%0d)", coarse, code, st));
        check(div_rst == 1'b0, "pmode high: the divider runs (the open-loop segment)");
        check(div_sel == 3'b000, "pmode high: div_sel at its default (landing index 3)");
        check(dut.u_ctrl.u_regs.r_gacq == {8'd24, 8'd3} && dut.u_ctrl.u_regs.r_gear == 16'd8 &&
              dut.u_ctrl.u_regs.r_ctrl == 16'h0003, "the file's registers written through the port");
        // pmode released 2 ns before the REF rise at 50 ns; the decision there: DIV late
        #7;              // t = 48
        pmode = 1'b0;
        early = 1'b0;
        #6.5;            // t = 54.5, just after the fall at 54
        check(st == 3'd4 && code == 43,
              $sformatf("first REF fall after pmode: ACQUIRE, code = preset + beta_acq (%0d)", code));
        repeat (30) begin #8 early = ~early; end
        #1;
        check(st == 3'd5, $sformatf("after 8 reversals: TRACK (state %0d)", st));
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end
endmodule
