// pll_ctrl_cosim: the d_cosim shell of the product logic for the transistor loop deck (Icarus,
// simulation="ivlng"). It adds nothing to the logic: it packs pll_ctrl's ports into words and
// plays the run's register file through pll_ctrl's real register port.
//
// Words: ngspice's Icarus shim carries each Verilog port in one 32-bit word (wider ports hang
// it), so the output vector leaves as 16-bit words; d_cosim takes one input list and one output
// list, most significant bit first, so the SPICE lists read left to right as the fields below:
//
//   din  [5:0]  = { ref, early, rst_n, pmode, cnt_clk, ld_clk }
//   dout [86:0] = { coarse[6:0], fine[63:0], div_rst, div_sel[2:0], clk_en, lock, lol,
//                   code[5:0], state[2:0] }   (code and state only for plots)
//
// ref is the logic's own REF branch in pll_top (refl, DR-29), not the detector's. div_sel goes
// to div32's select inputs sel2..0 (the divider's reset-state select for the restart landing);
// in preset mode the logic holds it at its default.
//
// Register file: `regs.hex` in the run folder (ngspice's working directory), read at time 0
// with $readmemh: hex words in pairs, address then data (tb/cosim/regs.py writes it; a missing
// or empty file stops the simulation). After the deck's reset pulse (rst_n low, then high) the
// shell writes one pair on each pulse of the deck's load clock ld_clk: the pair is set on the
// rise and pll_ctrl's ref_clk follows ld_clk, so the fall takes it; the fall after the last pair
// ends the load, and ref_clk stays low from there until the hand-over. The deck gives at least
// as many pulses as the file has pairs (tb/cosim/regs.py load_pulses; a short train leaves the
// logic in RESET, which the deck's lock rows see). The shell holds no delay of its own: every
// event in it follows a deck input, so Icarus never runs ahead of ngspice's time (an internal
// delay met "time reversal in Icarus Shim VPI" when ngspice rejected a step, doc/failures.md).
// regs.py puts CTRL first with enable off and last with the run's own value.
//
// pmode (the deck's open-loop segments): while it is high after the load, pll_ctrl's ref_clk
// stays low, so the logic holds what the file set (in preset mode: the PRESET codes, the
// divider running) although REF runs. When pmode falls (the deck releases it 2 ns before a REF
// rise, REF low) ref_clk becomes the deck's REF without an edge, and the sequencer leaves RESET
// at the next REF fall: in preset mode the filter loads the presets and takes the detector's
// first decision there, as the first loop deck's filter did. A deck that ties pmode low runs the
// logic from REF's first fall after the load.
`timescale 1ns / 1ps
module pll_ctrl_cosim (
    input  logic [5:0]  din0,    // din[5:0]
    output logic [6:0]  dout5,   // dout[86:80]
    output logic [15:0] dout4,
    output logic [15:0] dout3,
    output logic [15:0] dout2,
    output logic [15:0] dout1,
    output logic [15:0] dout0    // dout[15:0]
);
    wire ref_in  = din0[5];
    wire early   = din0[4];
    wire rst_n   = din0[3];
    wire pmode   = din0[2];
    wire cnt_clk = din0[1];
    wire ld_clk  = din0[0];

    // ---------------------------------------------------------------- the register file
    localparam int NMAX = 64;                   // pairs
    logic [15:0] mem [0:2 * NMAX - 1];
    logic        loading = 1'b1, armed = 1'b0;
    logic [4:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    int          npairs = 0, idx = 0;

    initial begin
        for (int i = 0; i < 2 * NMAX; i++) mem[i] = 16'hxxxx;
        $readmemh("regs.hex", mem);
        // (a reduction XOR is x when any bit is: Icarus 13 misjudged $isunknown of an indexed word)
        while (npairs < NMAX && (^mem[2 * npairs]) !== 1'bx && (^mem[2 * npairs + 1]) !== 1'bx)
            npairs++;
        if (npairs == 0) $fatal(1, "pll_ctrl_cosim: regs.hex missing, empty or unreadable");
    end
    // the deck's reset pulse sets pll_ctrl's registers to their defaults and restarts the load;
    // a rise of ld_clk sets pair idx on the port, the fall after it (pll_ctrl's write) moves on
    always @(posedge ld_clk or negedge rst_n)
        if (!rst_n) armed <= 1'b0;
        else if (loading) begin
            reg_addr <= mem[2 * idx][4:0]; reg_wdata <= mem[2 * idx + 1]; armed <= 1'b1;
        end
    always @(negedge ld_clk or negedge rst_n)
        if (!rst_n) begin
            idx <= 0; loading <= 1'b1;
        end else if (loading && armed) begin
            idx <= idx + 1;
            if (idx + 1 >= npairs) loading <= 1'b0;
        end
    wire reg_we  = loading & armed;             // drops after the fall that took the last pair
    // pll_ctrl's clock during the load: ld_clk after the reset, low once the load has ended
    wire own_clk = loading & rst_n & ld_clk;

    // the hand-over waits for pmode low and REF low (no edge made by the switch)
    logic run_ref = 1'b0;
    always @(loading or pmode or ref_in or rst_n)
        if (!rst_n) run_ref = 1'b0;
        else if (!loading && pmode !== 1'b1 && ref_in === 1'b0) run_ref = 1'b1;

    // ---------------------------------------------------------------- the logic
    wire         ref_clk = run_ref ? ref_in : own_clk;
    logic [15:0] reg_rdata;
    logic [6:0]  coarse;
    logic [63:0] fine;
    logic        div_rst, clk_en, lock, lol;
    logic [2:0]  div_sel;

    pll_ctrl u_ctrl (.ref_clk, .rst_n, .early, .cnt_clk, .reg_we, .reg_addr, .reg_wdata,
                     .reg_rdata, .coarse, .fine, .div_rst, .div_sel, .clk_en, .lock, .lol);

    assign {dout5, dout4, dout3, dout2, dout1, dout0} =
        {coarse, fine, div_rst, div_sel, clk_en, lock, lol, u_ctrl.code, u_ctrl.state};
endmodule
