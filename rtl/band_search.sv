// band_search: the coarse band for the target, by counting the /4 tap (DR-2, DR-9, DR-11).
// REF-fall domain; the counting itself is band_counter's.
//
// The search works on the band's frequency order u (u + 1 is the next faster band):
// code = u when a higher code raises the frequency (coarse_raises), 127 - u when it lowers it.
// Every trial sets the code with fine at 32, waits `settle` REF cycles, then counts.
//
// 1. Six early decisions (bits 6..1 of u), each a WIN_SHORT window (488 cycles, 3.9 us: one
//    count is 4 DCO cycles, 1.02 MHz, about a quarter of a band step): bit i stays set when the
//    trial band's count is at or below the target (that band is not faster than the target).
//    This leaves a prefix P with the target between f(P) and f(P + 2), give or take the one
//    count of error, which at most puts it a quarter step beyond either end.
// 2. The last pair, in WIN_LONG windows (2048 cycles, 16.4 us: one count 0.244 MHz, DR-11):
//    P + 1 first; then P + 2 if P + 1 counted at or below the target, else P. So the pair that
//    holds the target is counted even when one early decision fell the wrong way.
// 3. Containment: each counted band's fine code for the target is predicted from its count,
//    code = 32 + (target - count) * KF_INV (fine units a long-window count, 8.8), and the band
//    whose code lies furthest inside 0..63 is chosen (the larger of min(code, 63 - code)), not
//    the nearer one. If even that code lies outside 0..63 no band contains the target: fail
//    code 1 (above it: the target is faster than the band reaches) or 2 (below).
// 4. Outputs: the band, its predicted code (6.8, clamped: it presets the integrator), and the
//    counted estimate of the pair's step, |count(a) - count(b)| * KF_INV, units 6.8 (DR-12:
//    only a first estimate; the sequencer measures the step by re-locking), and the other
//    counted band's own predicted code, from which, once the loop has locked in the band
//    found (its code then known exactly), the sequencer takes the step with one count's error
//    instead of two.
// A counter that does not answer (no cnt_clk) ends the search with fail code 4.
`timescale 1ns / 1ps
module band_search (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        start,          // one cycle
    input  logic        abort,          // back to IDLE (reset of the search)
    input  logic        coarse_raises,
    input  logic [5:0]  settle,
    input  logic [15:0] win_short,
    input  logic [15:0] win_long,
    input  logic [15:0] kf_inv,         // 8.8 units a long-window count
    // band_counter
    output logic        cnt_start,
    output logic [15:0] cnt_win,
    input  logic        cnt_done,
    input  logic        cnt_err,
    input  logic [19:0] count,
    input  logic [19:0] target,
    // results
    output logic [6:0]  coarse_try,     // the code under trial (fine is 32)
    output logic        busy,
    output logic        done,           // one cycle
    output logic [3:0]  fail_code,      // with done: 0 = a band was found
    output logic [6:0]  band,
    output logic [13:0] fine_pred,      // 6.8
    output logic [13:0] step_est,       // 6.8
    output logic signed [15:0] other_pred, // the other counted band's predicted code, x.8
    output logic        other_faster    // 1: that band is the faster neighbour of `band`
);
    typedef enum logic [2:0] {IDLE, SETTLE, COUNT, EVAL, FIN} st_t;
    st_t         st;
    logic [6:0]  prefix, u_try;
    logic [2:0]  bitn;          // 6..1 early decisions; 0: the long pair
    logic        phase2;        // 0: counting P + 1, 1: counting the second band
    logic [5:0]  wait_n;
    logic [6:0]  u1, u2;
    logic [19:0] c1, c2, tgt;

    function automatic logic [6:0] to_code(input logic [6:0] u, input logic raises);
        return raises ? u : ~u;                      // ~u = 127 - u
    endfunction

    // predicted fine code of band x, signed x.8: 32 + (target - count_x) * kf_inv
    function automatic logic signed [31:0] margin(input logic signed [31:0] p);
        logic signed [31:0] up;
        up = 32'sd16128 - p;                          // 63.0 - p
        return (p < up) ? p : up;
    endfunction
    function automatic logic signed [15:0] sat16(input logic signed [31:0] p);
        return (p > 32'sd32767) ? 16'sd32767 : (p < -32'sd32768) ? -16'sd32768 : p[15:0];
    endfunction
    function automatic logic [13:0] clamp14(input logic signed [31:0] p);
        return (p < 0) ? 14'd0 : (p > 32'sd16383) ? 14'h3fff : p[13:0];
    endfunction

    // an early decision keeps the trial bit when the band is not faster than the target
    wire [6:0] p_next = (count <= target) ? u_try : prefix;

    // Products (DR-21): the count difference times KF_INV by shift and add, one bit of KF_INV a
    // REF cycle, the multiplicand's add 14 bits wide. EVAL: ev 0 takes band 1's multiplicand;
    // ev 1..3 run band 1's prediction, band 2's, the step estimate, each 16 steps and a cycle
    // that stores it and takes the next multiplicand (1 + 3 x 17 = 52 cycles, beside a 16 us
    // window). The same value as the one-cycle product mx * kf_inv, bit for bit.
    logic [1:0]  ev;
    logic [4:0]  mb;                    // step of the product (16: store)
    logic signed [12:0] mx, mcand;      // the next multiplicand; the one in use
    logic signed [13:0] ph;             // partial product, high part
    logic [15:0] pl;                    // partial product, low part (KF_INV shifted out)
    logic signed [31:0] p1, p2, m1, m2, pbest, step_raw;
    logic [19:0] cd;
    function automatic logic signed [12:0] sat13(input logic signed [21:0] d);
        return (d > 22'sd4095) ? 13'sd4095 : (d < -22'sd4095) ? -13'sd4095 : d[12:0];
    endfunction
    // one step: add the multiplicand when the multiplier's bit is 1, then shift right by one
    wire signed [13:0] psum = ph + ((pl[0]) ? {mcand[12], mcand} : 14'sd0);
    wire signed [31:0] prod = $signed({{2{ph[13]}}, ph, pl});   // after the 16 steps
    always_comb begin
        cd = (c1 > c2) ? c1 - c2 : c2 - c1;
        case (ev)                       // the multiplicand of product ev + 1
            2'd0:    mx = sat13($signed({2'b00, tgt}) - $signed({2'b00, c1}));
            2'd1:    mx = sat13($signed({2'b00, tgt}) - $signed({2'b00, c2}));
            default: mx = sat13($signed({2'b00, cd}));
        endcase
        pbest = (m2 > m1) ? p2 : p1;
    end

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            st <= IDLE; prefix <= '0; u_try <= 7'd64; bitn <= '0; phase2 <= 1'b0; wait_n <= '0;
            u1 <= '0; u2 <= '0; c1 <= '0; c2 <= '0; tgt <= '0; cnt_start <= 1'b0;
            done <= 1'b0; fail_code <= '0; band <= 7'd64; fine_pred <= 14'd8192;
            step_est <= '0; ev <= '0; p1 <= '0; p2 <= '0; step_raw <= '0;
            mb <= '0; mcand <= '0; ph <= '0; pl <= '0; m1 <= '0; m2 <= '0;
            other_pred <= '0; other_faster <= 1'b0;
        end else begin
            cnt_start <= 1'b0;
            done <= 1'b0;
            if (abort) begin
                st <= IDLE;
            end else begin
                case (st)
                    IDLE: if (start) begin
                        prefix <= '0; bitn <= 3'd6; phase2 <= 1'b0;
                        u_try <= 7'd64; wait_n <= settle; st <= SETTLE;
                    end
                    SETTLE: begin
                        if (wait_n == 6'd0) begin cnt_start <= 1'b1; st <= COUNT; end
                        else wait_n <= wait_n - 6'd1;
                    end
                    COUNT: if (cnt_done) begin
                        if (cnt_err) begin
                            fail_code <= 4'd4; done <= 1'b1; st <= IDLE;
                        end else if (bitn != 3'd0) begin
                            // early decision on bit bitn of u
                            prefix <= p_next;
                            if (bitn == 3'd1) begin
                                u_try <= p_next + 7'd1;         // the long pair: P + 1 first
                                u1 <= p_next + 7'd1;
                            end else begin
                                u_try <= p_next | (7'd1 << (bitn - 3'd1));
                            end
                            bitn <= bitn - 3'd1;
                            wait_n <= settle; st <= SETTLE;
                        end else if (!phase2) begin
                            c1 <= count; tgt <= target; phase2 <= 1'b1;
                            // P + 2 when P + 1 is not faster than the target (and exists)
                            if (count <= target && prefix != 7'd126) begin
                                u_try <= prefix + 7'd2; u2 <= prefix + 7'd2;
                            end else begin
                                u_try <= prefix; u2 <= prefix;
                            end
                            wait_n <= settle; st <= SETTLE;
                        end else begin
                            c2 <= count; st <= EVAL; ev <= 2'd0;
                        end
                    end
                    EVAL: begin                        // three products, shift and add
                        m1 <= margin(p1);              // the margins, ready for FIN
                        m2 <= margin(p2);
                        if (ev == 2'd0 || mb == 5'd16) begin
                            case (ev)                  // store the product just made
                                2'd1:    p1 <= 32'sd8192 + prod;
                                2'd2:    p2 <= 32'sd8192 + prod;
                                2'd3:    step_raw <= prod;
                                default: ;
                            endcase
                            mcand <= mx; ph <= '0; pl <= kf_inv; mb <= '0;
                            ev <= ev + 2'd1;
                            if (ev == 2'd3) st <= FIN;
                        end else begin
                            ph <= psum >>> 1;
                            pl <= {psum[0], pl[15:1]};
                            mb <= mb + 5'd1;
                        end
                    end
                    FIN: begin
                        band      <= to_code((m2 > m1) ? u2 : u1, coarse_raises);
                        other_pred   <= sat16((m2 > m1) ? p1 : p2);
                        other_faster <= (m2 > m1) ? (u1 > u2) : (u2 > u1);
                        fine_pred <= clamp14(pbest);
                        step_est  <= clamp14(step_raw);
                        if (((m2 > m1) ? m2 : m1) < 0)
                            fail_code <= (pbest > 32'sd16128) ? 4'd1 : 4'd2;
                        else
                            fail_code <= 4'd0;
                        done <= 1'b1; st <= IDLE;
                    end
                    default: st <= IDLE;
                endcase
            end
        end
    end
    assign busy       = (st != IDLE);
    assign cnt_win    = (bitn == 3'd0) ? win_long : win_short;
    assign coarse_try = to_code(u_try, coarse_raises);
endmodule
