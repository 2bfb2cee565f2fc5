// regs: the PLL's register block, a synchronous port sampled on REF fall (REF-fall domain).
//
// Writes: reg_we, reg_addr and reg_wdata are taken at a REF fall. Reads: reg_rdata follows
// reg_addr (a mux, no latency). rst_n (asynchronous) returns every register to its default.
// Fields not listed read 0; writes to read-only or free addresses are ignored.
//
//   0x00 CTRL      [0] enable (1: the sequencer leaves RESET; 0 holds it there)      default 1
//                  [1] preset_mode (codes from PRESET, straight to ACQUIRE)           default 0
//                  [2] clk_en_force                                                  default 0
//                  [3] restart (write 1: a new search; self-clearing, reads 0)
//                  [4] lol_clear (write 1: clears lol; self-clearing, reads 0)
//                  [5] coarse_raises (1: a higher coarse code raises the DCO frequency;
//                      0: lowers it, as dco_core's cap_cmim bank does)               default 0
//                  [6] gain_cal_off (1: no fine-gain count after a search; the gain and
//                      KF_INV registers serve as written, a test)                    default 0
//   0x01 GAIN_ACQ  [3:0] beta_acq (units), [15:8] alpha_acq (1/256 unit)              3, 24
//   0x02 GAIN_TRK  [3:0] beta_trk, [15:8] alpha_trk                                   1, 8
//   0x03 GEAR      [4:0] gear_rev (sign reversals before the tracking gear)           8
//   0x04 PRESET    [6:0] preset_coarse, [13:8] preset_fine                           64, 32
//   0x05 BIAS_WAIT REF cycles in BIAS_WAIT (7.2 us; the DCO bias settles in 5.5 us)   896
//   0x06 WIN_SHORT REF cycles of the early search windows                             488
//   0x07 WIN_LONG  REF cycles of the last pair's windows and of TRACK's check         2048
//   0x08 RATIO     DCO cycles a REF cycle; a window's target /4 count = RATIO*win/4    32
//   0x09 KF_INV    fine units a /4 count in the long window, 8.8 fixed point         0x0220
//                  (2.125: 115 kHz a unit against 4 DCO cycles in 16.384 us = 244 kHz);
//                  the unit gain of the gain registers, which are the base set (DR-28)
//   0x0A ACQ_TIMEOUT REF cycles of ACQUIRE (and of one re-lock in LEARN or a handover) 2048
//   0x0B LOCK_CFG  [3:0] integrator spread limit (units), [15:8] longest run /2        2, 50
//   0x0C HANDOVER  [5:0] lower threshold, [13:8] upper threshold (integer fine units)  4, 59
//                  [15] handover off (a test of the rail rule)                      0
//   0x0D CHECK     [7:0] TRACK's counter check tolerance (long-window /4 counts)      6
//                  [13:8] settle: REF cycles after a code change before a window     8
//                  [14] counter check on, [15] step learning before clk_en on        1, 1
//   0x0E STEP_F    band step toward the faster neighbour, units 6.8 (read: in use; a write
//                  replaces it, for a trimmed part or a test)
//   0x0F STEP_S    band step toward the slower neighbour, likewise
//   0x10 STATUS    [2:0] state, [3] clk_en, [4] lock, [5] lol, [9:6] fail_code   (read only)
//   0x11           [6:0] coarse, [13:8] fine code
//   0x12           integrator, 6.8
//   0x13           last count of the band counter [15:0]
//   0x14           [0] step toward faster learnt, [1] toward slower learnt, [11:8] count[19:16]
//   0x15           target count of the last window [15:0]
//   0x16           band handovers since reset
//   0x17           searches since reset
//   0x18           KF_INV in use: measured after the search (8.8), else 0x09
//   0x19           GAIN_ACQ in use: 0x01 scaled by KF_INV measured / 0x09, else 0x01
//   0x1A           GAIN_TRK in use, likewise
//   0x1B           [2:0] restart landing index (div_sel's state, DR-25), [3] gain measured,
//                  [15:4] counts between fine 32 and the second fine code
// States: 0 RESET, 1 BIAS_WAIT, 2 SEARCH, 3 FINE, 4 ACQUIRE, 5 TRACK, 6 FAIL, 7 LEARN.
// Fail codes: 1 the target lies above every band, 2 below every band, 3 ACQUIRE timeout
// (twice), 4 the band counter's clock did not answer.
`timescale 1ns / 1ps
module regs (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        reg_we,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    // status
    input  logic [2:0]  state,
    input  logic [3:0]  fail_code,
    input  logic        lol,
    input  logic        lock,
    input  logic        clk_en,
    input  logic [6:0]  coarse,
    input  logic [5:0]  code,
    input  logic [13:0] integral,
    input  logic [19:0] last_count,
    input  logic [19:0] last_target,
    input  logic [13:0] step_f,
    input  logic [13:0] step_s,
    input  logic [1:0]  learned,
    input  logic [15:0] n_handover,
    input  logic [15:0] n_search,
    input  logic [15:0] kf_inv_use,
    input  logic [15:0] gacq_use,
    input  logic [15:0] gtrk_use,
    input  logic [2:0]  land_idx,
    input  logic        gain_meas,
    input  logic [11:0] gain_dc,
    // configuration
    output logic        enable,
    output logic        preset_mode,
    output logic        preset_mode_nx,  // preset_mode as it will be after this REF fall
    output logic        gain_cal_off,
    output logic        clk_en_force,
    output logic        restart,         // one REF cycle
    output logic        lol_clear,       // one REF cycle
    output logic        coarse_raises,
    output logic [3:0]  beta_acq,
    output logic [7:0]  alpha_acq,
    output logic [3:0]  beta_trk,
    output logic [7:0]  alpha_trk,
    output logic [4:0]  gear_rev,
    output logic [6:0]  preset_coarse,
    output logic [5:0]  preset_fine,
    output logic [15:0] bias_wait,
    output logic [15:0] win_short,
    output logic [15:0] win_long,
    output logic [15:0] ratio,
    output logic [15:0] kf_inv,
    output logic [15:0] acq_timeout,
    output logic [3:0]  spread_lim,
    output logic [7:0]  run_half,
    output logic [5:0]  ho_lo,
    output logic [5:0]  ho_hi,
    output logic        ho_off,
    output logic [7:0]  chk_tol,
    output logic [5:0]  settle,
    output logic        chk_en,
    output logic        learn_en,
    output logic        step_f_we,       // one REF cycle: load step_wdata as STEP_F
    output logic        step_s_we,
    output logic [13:0] step_wdata
);
    logic [15:0] r_ctrl, r_gacq, r_gtrk, r_gear, r_preset, r_bias, r_wins, r_winl, r_ratio,
                 r_kfinv, r_acqto, r_lock, r_ho, r_chk;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            r_ctrl   <= 16'h0001;
            r_gacq   <= {8'd24, 8'd3};
            r_gtrk   <= {8'd8, 8'd1};
            r_gear   <= 16'd8;
            r_preset <= {8'd32, 8'd64};
            r_bias   <= 16'd896;
            r_wins   <= 16'd488;
            r_winl   <= 16'd2048;
            r_ratio  <= 16'd32;
            r_kfinv  <= 16'h0220;
            r_acqto  <= 16'd2048;
            r_lock   <= {8'd50, 8'd2};
            r_ho     <= {8'd59, 8'd4};
            r_chk    <= {2'b11, 6'd8, 8'd6};
            restart  <= 1'b0;
            lol_clear <= 1'b0;
            step_f_we <= 1'b0;
            step_s_we <= 1'b0;
            step_wdata <= '0;
        end else begin
            restart   <= reg_we && reg_addr == 5'h00 && reg_wdata[3];
            lol_clear <= reg_we && reg_addr == 5'h00 && reg_wdata[4];
            step_f_we <= reg_we && reg_addr == 5'h0E;
            step_s_we <= reg_we && reg_addr == 5'h0F;
            if (reg_we && (reg_addr == 5'h0E || reg_addr == 5'h0F)) step_wdata <= reg_wdata[13:0];
            if (reg_we) begin
                case (reg_addr)
                    5'h00: r_ctrl   <= {9'd0, reg_wdata[6:5], 2'b00, reg_wdata[2:0]};
                    5'h01: r_gacq   <= {reg_wdata[15:8], 4'd0, reg_wdata[3:0]};
                    5'h02: r_gtrk   <= {reg_wdata[15:8], 4'd0, reg_wdata[3:0]};
                    5'h03: r_gear   <= {11'd0, reg_wdata[4:0]};
                    5'h04: r_preset <= {2'd0, reg_wdata[13:8], 1'b0, reg_wdata[6:0]};
                    5'h05: r_bias   <= reg_wdata;
                    5'h06: r_wins   <= reg_wdata;
                    5'h07: r_winl   <= reg_wdata;
                    5'h08: r_ratio  <= reg_wdata;
                    5'h09: r_kfinv  <= reg_wdata;
                    5'h0A: r_acqto  <= reg_wdata;
                    5'h0B: r_lock   <= {reg_wdata[15:8], 4'd0, reg_wdata[3:0]};
                    5'h0C: r_ho     <= {reg_wdata[15], 1'b0, reg_wdata[13:8], 2'd0, reg_wdata[5:0]};
                    5'h0D: r_chk    <= reg_wdata;
                    default: ;
                endcase
            end
        end
    end

    assign enable        = r_ctrl[0];
    assign preset_mode   = r_ctrl[1];
    assign preset_mode_nx = (reg_we && reg_addr == 5'h00) ? reg_wdata[1] : r_ctrl[1];
    assign gain_cal_off  = r_ctrl[6];
    assign clk_en_force  = r_ctrl[2];
    assign coarse_raises = r_ctrl[5];
    assign beta_acq      = r_gacq[3:0];
    assign alpha_acq     = r_gacq[15:8];
    assign beta_trk      = r_gtrk[3:0];
    assign alpha_trk     = r_gtrk[15:8];
    assign gear_rev      = r_gear[4:0];
    assign preset_coarse = r_preset[6:0];
    assign preset_fine   = r_preset[13:8];
    assign bias_wait     = r_bias;
    assign win_short     = r_wins;
    assign win_long      = r_winl;
    assign ratio         = r_ratio;
    assign kf_inv        = r_kfinv;
    assign acq_timeout   = r_acqto;
    assign spread_lim    = r_lock[3:0];
    assign run_half      = r_lock[15:8];
    assign ho_lo         = r_ho[5:0];
    assign ho_hi         = r_ho[13:8];
    assign ho_off        = r_ho[15];
    assign chk_tol       = r_chk[7:0];
    assign settle        = r_chk[13:8];
    assign chk_en        = r_chk[14];
    assign learn_en      = r_chk[15];

    always_comb begin
        case (reg_addr)
            5'h00: reg_rdata = r_ctrl;
            5'h01: reg_rdata = r_gacq;
            5'h02: reg_rdata = r_gtrk;
            5'h03: reg_rdata = r_gear;
            5'h04: reg_rdata = r_preset;
            5'h05: reg_rdata = r_bias;
            5'h06: reg_rdata = r_wins;
            5'h07: reg_rdata = r_winl;
            5'h08: reg_rdata = r_ratio;
            5'h09: reg_rdata = r_kfinv;
            5'h0A: reg_rdata = r_acqto;
            5'h0B: reg_rdata = r_lock;
            5'h0C: reg_rdata = r_ho;
            5'h0D: reg_rdata = r_chk;
            5'h0E: reg_rdata = {2'd0, step_f};
            5'h0F: reg_rdata = {2'd0, step_s};
            5'h10: reg_rdata = {6'd0, fail_code, lol, lock, clk_en, state};
            5'h11: reg_rdata = {2'd0, code, 1'b0, coarse};
            5'h12: reg_rdata = {2'd0, integral};
            5'h13: reg_rdata = last_count[15:0];
            5'h14: reg_rdata = {4'd0, last_count[19:16], 6'd0, learned};
            5'h15: reg_rdata = last_target[15:0];
            5'h16: reg_rdata = n_handover;
            5'h17: reg_rdata = n_search;
            5'h18: reg_rdata = kf_inv_use;
            5'h19: reg_rdata = gacq_use;
            5'h1A: reg_rdata = gtrk_use;
            5'h1B: reg_rdata = {gain_dc, gain_meas, land_idx};
            default: reg_rdata = 16'd0;
        endcase
    end
endmodule
