// gain_cal: the fine gain measured by the logic and the gains scaled from it (DR-28).
// REF-fall domain; multicycle, shift-and-subtract and shift-and-add only (DR-21: no wide
// one-cycle multiply or divide). About 55 REF cycles from `start` to `done`.
//
//   kf_m  = df * 256 / dc                 fine units a long-window count, 8.8 (KF_INV measured)
//   s     = kf_m * 256 / kf_base          the gains' scale, 4.8 (kf_base: the KF_INV register,
//                                         the unit gain of the base gains, 115 kHz by default)
//   g'    = round(g * s), beta 1..15, alpha 1..255   (model/loop_gains.py gains_for())
//   pred  = 32.0 + d * kf_m               a counted band's fine code for the target, x.8
//   step  = |c_found - c_other| * kf_m    the pair's counted step, 6.8
// dc < 2 (a count difference that cannot be a gain) leaves ok = 0: the caller keeps the
// register values.
`timescale 1ns / 1ps
module gain_cal (
    input  logic               ref_clk,
    input  logic               rst_n,
    input  logic               start,          // one cycle; the inputs held until done
    input  logic [11:0]        dc,             // counts between fine 32 and fine 32 +- df
    input  logic [5:0]         df,             // fine units between the two counts
    input  logic [15:0]        kf_base,
    input  logic [3:0]         ba, bt,         // base gains
    input  logic [7:0]         aa, at,
    input  logic signed [13:0] d_found,        // target - count of the band found (fine 32)
    input  logic signed [13:0] d_other,        // target - count of the other counted band
    input  logic [12:0]        d_pair,         // |count found - count other|
    output logic               done,           // one cycle
    output logic               ok,
    output logic [15:0]        kf_m,
    output logic [3:0]         ba_s, bt_s,
    output logic [7:0]         aa_s, at_s,
    output logic signed [15:0] pred_found,     // x.8, saturated
    output logic signed [15:0] pred_other,     // x.8, saturated
    output logic [13:0]        step_est        // 6.8, clamped
);
    typedef enum logic [2:0] {IDLE, DIV1, DIV2, MUL, FIN} st_t;
    st_t         st;
    logic [4:0]  k;
    logic [23:0] num, quo;
    logic [23:0] rem;
    logic [15:0] den;
    logic [11:0] s;                 // 4.8
    logic [13:0] km;                // kf_m clamped to 14 bits, the multiplier
    logic [19:0] pa, pb, pc, pd;    // gains times s, x.8
    logic signed [29:0] pf, po;
    logic [28:0] ps;
    // the multiplicands, shifted left a place a cycle (no variable shifter): gains, d_found,
    // d_other, d_pair; s and km shifted right, their bit 0 the one in use
    logic [19:0] xa, xb, xc, xd;
    logic signed [29:0] xf, xo;
    logic [28:0] xs;

    // one restoring step: the remainder shifted with the next numerator bit
    wire [24:0] r_sh  = {rem, num[23]};
    wire [24:0] r_sub = r_sh - {9'd0, den};
    wire        q_bit = !r_sub[24];

    function automatic logic [3:0] beta_of(input logic [19:0] p);
        logic [19:0] r;
        r = (p + 20'd128) >> 8;
        return (r < 1) ? 4'd1 : (r > 15) ? 4'd15 : r[3:0];
    endfunction
    function automatic logic [7:0] alpha_of(input logic [19:0] p);
        logic [19:0] r;
        r = (p + 20'd128) >> 8;
        return (r < 1) ? 8'd1 : (r > 255) ? 8'd255 : r[7:0];
    endfunction
    function automatic logic [13:0] clamp14(input logic signed [29:0] p);
        return (p < 0) ? 14'd0 : (p > 30'sd16383) ? 14'h3fff : p[13:0];
    endfunction
    function automatic logic signed [15:0] sat16(input logic signed [29:0] p);
        return (p > 30'sd32767) ? 16'sd32767 : (p < -30'sd32768) ? -16'sd32768 : p[15:0];
    endfunction

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            st <= IDLE; k <= '0; num <= '0; quo <= '0; rem <= '0; den <= '0; s <= '0; km <= '0;
            pa <= '0; pb <= '0; pc <= '0; pd <= '0; pf <= '0; po <= '0; ps <= '0;
            xa <= '0; xb <= '0; xc <= '0; xd <= '0; xf <= '0; xo <= '0; xs <= '0;
            done <= 1'b0; ok <= 1'b0; kf_m <= '0; ba_s <= '0; bt_s <= '0; aa_s <= '0;
            at_s <= '0; pred_found <= '0; pred_other <= '0; step_est <= '0;
        end else begin
            done <= 1'b0;
            case (st)
                IDLE: if (start) begin
                    if (dc < 12'd2) begin
                        ok <= 1'b0; done <= 1'b1;
                    end else begin
                        // kf_m = (df << 8) / dc: 16 quotient bits
                        num <= {2'd0, df, 16'd0}; den <= {4'd0, dc}; rem <= '0; quo <= '0;
                        k <= 5'd16; st <= DIV1;
                    end
                end
                DIV1, DIV2: begin
                    rem <= q_bit ? r_sub[23:0] : r_sh[23:0];
                    quo <= {quo[22:0], q_bit};
                    num <= {num[22:0], 1'b0};
                    k   <= k - 5'd1;
                    if (k == 5'd1) begin
                        if (st == DIV1) begin
                            // s = (kf_m << 8) / kf_base: kf_m < 2^14, so 22 numerator bits
                            kf_m <= {quo[14:0], q_bit};
                            km   <= (quo[22:13] != 0) ? 14'h3fff : {quo[12:0], q_bit};
                            num  <= {quo[14:0], q_bit, 8'd0}; den <= (kf_base == 0) ? 16'd1 : kf_base;
                            rem <= '0; quo <= '0; k <= 5'd24; st <= DIV2;
                        end else begin
                            s  <= (quo[22:11] != 0) ? 12'hfff : {quo[10:0], q_bit};
                            pa <= '0; pb <= '0; pc <= '0; pd <= '0; pf <= '0; po <= '0; ps <= '0;
                            xa <= {16'd0, ba}; xb <= {12'd0, aa}; xc <= {16'd0, bt}; xd <= {12'd0, at};
                            xf <= {{16{d_found[13]}}, d_found}; xo <= {{16{d_other[13]}}, d_other};
                            xs <= {16'd0, d_pair};
                            k  <= 5'd14; st <= MUL;
                        end
                    end
                end
                MUL: begin                              // one bit of s and of km a cycle, LSB first
                    if (s[0]) begin
                        pa <= pa + xa; pb <= pb + xb; pc <= pc + xc; pd <= pd + xd;
                    end
                    if (km[0]) begin
                        pf <= pf + xf; po <= po + xo; ps <= ps + xs;
                    end
                    s  <= s >> 1;  km <= km >> 1;
                    xa <= xa << 1; xb <= xb << 1; xc <= xc << 1; xd <= xd << 1;
                    xf <= xf <<< 1; xo <= xo <<< 1; xs <= xs << 1;
                    k <= k - 5'd1;
                    if (k == 5'd1) st <= FIN;
                end
                FIN: begin
                    ok <= 1'b1; done <= 1'b1; st <= IDLE;
                    ba_s <= beta_of(pa); aa_s <= alpha_of(pb);
                    bt_s <= beta_of(pc); at_s <= alpha_of(pd);
                    pred_found <= sat16(pf + 30'sd8192);
                    pred_other <= sat16(po + 30'sd8192);
                    step_est   <= clamp14($signed({1'b0, ps}));
                end
                default: st <= IDLE;
            endcase
        end
    end
endmodule
