// band_counter: counts the divider's /4 tap (cnt_clk, 1.0 GHz when locked) in a window of REF
// cycles (DR-2, DR-9). Two clock domains, each in its own always_ff blocks:
//
//   cnt_clk side: the gate, synchronised by two flops (gate_s); bit 0 toggles on cnt_clk while
//     gate_s is high; bits 1..NR-1 are a RIPPLE counter (each bit clocked by the fall of the bit
//     before: a kit flip-flop toggling alone fits 1 ns at slow, a synchronous multi-bit counter
//     does not, DR-9); the upper NS bits count the fall of bit NR-1, at 1/2^NR of the tap (62.5
//     MHz for NR = 4), so their carry has 16 ns. All of it is cleared asynchronously by `clr`
//     from the REF side while the gate is closed.
//   REF side (fall): clear, open the gate for `win` REF cycles (and sum RATIO a cycle: the
//     target DCO cycles, no multiplier), close it, then wait for the acknowledge: gate_s brought
//     back by two flops on REF fall. Only when it reads 0 (the cnt_clk side has stopped, and two
//     REF cycles have passed for the ripple to settle) is the count taken, in one REF flop bank:
//     every bit is stable by then, so the multi-bit crossing is safe.
//   Reset: rst_n (the REF side's, already synchronised to REF fall) clears both sides at once;
//     the cnt_clk side is released through its own two-flop synchroniser (u_rst).
//   A missing cnt_clk never hangs it: with no acknowledge within 63 REF cycles of the close it
//   ends with `err` (the count reads what it holds, 0 for a dead clock).
//
// count = number of cnt_clk rises while gate_s was high = the window's /4 count (+-1).
// target = RATIO * win / 4, the count of a DCO exactly on frequency.
`timescale 1ns / 1ps
module band_counter #(
    parameter int NR = 4,                // ripple bits
    parameter int NS = 16                // upper bits, synchronous on the fall of bit NR-1
) (
    input  logic               ref_clk,
    input  logic               rst_n,
    input  logic               cnt_clk,
    input  logic               start,    // REF domain, one cycle: a new window (from IDLE)
    input  logic               abort,    // REF domain: close the gate and return to IDLE
    input  logic [15:0]        win,      // REF cycles (0 counts as 1)
    input  logic [15:0]        ratio,    // DCO cycles a REF cycle
    output logic               busy,
    output logic               done,     // one cycle: count and target valid
    output logic               err,      // with done: the count clock did not answer
    output logic [NR+NS-1:0]   count,
    output logic [NR+NS-1:0]   target
);
    localparam int W = NR + NS;

    // ---------------------------------------------------------------- REF side
    typedef enum logic [2:0] {IDLE, CLR, OPEN, CLOSE, READ} st_t;
    st_t         st;
    logic        clr, gate, seen;
    logic [15:0] n;
    logic [W+1:0] acc;          // RATIO summed over the window (DCO cycles)
    logic [5:0]  tmo;
    logic        ack_s;         // gate_s brought back to REF
    logic [W-1:0] raw;          // the counter's bits (stable when read)
    logic         gate_s;       // the gate in the cnt_clk domain

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            st <= IDLE; clr <= 1'b1; gate <= 1'b0; seen <= 1'b0; n <= '0; acc <= '0;
            tmo <= '0; done <= 1'b0; err <= 1'b0; count <= '0; target <= '0;
        end else begin
            done <= 1'b0;
            if (abort) begin
                st <= IDLE; gate <= 1'b0; clr <= 1'b1;
            end else begin
                case (st)
                    IDLE: if (start) begin
                        st <= CLR; clr <= 1'b1; gate <= 1'b0; seen <= 1'b0;
                        n <= (win == 16'd0) ? 16'd1 : win; acc <= '0;
                    end
                    CLR: begin                       // one more cycle of clear, then open
                        st <= OPEN; clr <= 1'b0; gate <= 1'b1;
                    end
                    OPEN: begin
                        acc  <= acc + {{(W + 2 - 16){1'b0}}, ratio};
                        seen <= seen | ack_s;
                        n    <= n - 16'd1;
                        if (n == 16'd1) begin st <= CLOSE; gate <= 1'b0; tmo <= '0; end
                    end
                    CLOSE: begin
                        seen <= seen | ack_s;
                        tmo  <= tmo + 6'd1;
                        if (seen && !ack_s) st <= READ;
                        else if (tmo == 6'd63) begin
                            st <= IDLE; done <= 1'b1; err <= 1'b1; count <= raw;
                            target <= acc[W+1:2];
                        end
                    end
                    READ: begin                      // ack low for one more REF cycle: settled
                        st <= IDLE; done <= 1'b1; err <= 1'b0; count <= raw;
                        target <= acc[W+1:2];
                    end
                    default: st <= IDLE;
                endcase
            end
        end
    end
    assign busy = (st != IDLE);

    sync2 u_ack (.clk_n(ref_clk), .rst_n, .d(gate_s), .q(ack_s));

    // ---------------------------------------------------------------- cnt_clk side
    logic [NR-1:0] q;
    logic [NS-1:0] hi;

    // this domain's reset: asserted with rst_n, released on the second cnt_clk rise
    logic rst_c_n;
    sync2_pos u_rst (.clk(cnt_clk), .rst_n, .d(1'b1), .q(rst_c_n));
    sync2_pos u_gate (.clk(cnt_clk), .rst_n(rst_c_n), .d(gate), .q(gate_s));

    always_ff @(posedge cnt_clk or posedge clr) begin
        if (clr)         q[0] <= 1'b0;
        else if (gate_s) q[0] <= ~q[0];
    end
    for (genvar k = 1; k < NR; k++) begin : g_ripple
        always_ff @(negedge q[k-1] or posedge clr) begin
            if (clr) q[k] <= 1'b0;
            else     q[k] <= ~q[k];
        end
    end
    always_ff @(negedge q[NR-1] or posedge clr) begin
        if (clr) hi <= '0;
        else     hi <= hi + {{(NS - 1){1'b0}}, 1'b1};
    end
    assign raw = {hi, q};
endmodule
