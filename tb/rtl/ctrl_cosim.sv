// ctrl_cosim: the first loop's logic as ngspice's d_cosim saw it (Icarus, simulation="ivlng"):
// pi_filter and therm_dec with the presets and gains as constant inputs. The loop deck now runs
// the product top pll_ctrl (tb/cosim/pll_ctrl_cosim.sv); this wrapper stays as the harness of
// tb/rtl/tb_logic.sv, the self-checking bench of pi_filter and therm_dec.
// d_cosim takes one input list and one output list; the bits are given most significant first,
// so the SPICE lists read left to right as the fields below do. ngspice's Icarus shim carries
// each Verilog port in one 32-bit word (wider ports hang it), so each vector enters as 16-bit
// words, in order, and is put together here: din = {din2, din1, din0}, dout likewise.
//
//   din  [46:0] = { ref, early, rst_n, preset_mode, clk_en_force,
//                   preset_coarse[6:0], preset_fine[5:0],
//                   beta_acq[3:0], beta_trk[3:0], alpha_acq[7:0], alpha_trk[7:0], gear_rev[4:0] }
//   dout [79:0] = { coarse[6:0], fine[63:0], div_rst, clk_en, tracking, code[5:0] }
//
// div_rst and clk_en stand in for pll_ctrl's sequencer and lock detector:
// div_rst follows the reset (the divider restarts with the logic), clk_en is a register bit.
`timescale 1ns / 1ps
module ctrl_cosim (
    input  logic [14:0] din2,   // din[46:32]
    input  logic [15:0] din1,   // din[31:16]
    input  logic [15:0] din0,   // din[15:0]
    output logic [15:0] dout4,  // dout[79:64]
    output logic [15:0] dout3,
    output logic [15:0] dout2,
    output logic [15:0] dout1,
    output logic [15:0] dout0   // dout[15:0]
);
    logic [46:0] din;
    logic [79:0] dout;
    assign din = {din2, din1, din0};
    assign {dout4, dout3, dout2, dout1, dout0} = dout;

    logic       ref_clk, early, rst_n, preset_mode, clk_en_force;
    logic [6:0] preset_coarse;
    logic [5:0] preset_fine;
    logic [3:0] beta_acq, beta_trk;
    logic [7:0] alpha_acq, alpha_trk;
    logic [4:0] gear_rev;
    assign {ref_clk, early, rst_n, preset_mode, clk_en_force, preset_coarse, preset_fine,
            beta_acq, beta_trk, alpha_acq, alpha_trk, gear_rev} = din;

    logic [6:0]  coarse;
    logic [5:0]  code;
    logic [63:0] fine;
    logic        tracking;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [13:0] integral;   // unused here (pll_ctrl's lock_det reads it)
    logic        running;
    /* verilator lint_on UNUSEDSIGNAL */

    // FINE_SLOWS = 0: measured on dco_core (tb/loop.py's open-loop runs), a higher fine code
    // raises the frequency, since a high thermometer line turns its tail unit off.
    pi_filter #(.FRAC(8), .FINE_SLOWS(1'b0)) u_pi (
        .ref_clk, .rst_n, .early, .preset_mode, .preset_coarse, .preset_fine,
        .preset_frac(8'd0), .load(1'b0),
        .beta_acq, .beta_trk, .alpha_acq, .alpha_trk, .gear_rev,
        .coarse, .code, .integral, .tracking, .running, .sign());

    therm_dec u_th (.code, .fine);

    assign dout = {coarse, fine, ~rst_n, clk_en_force, tracking, code};
endmodule
