// pll_ctrl_cosim: the d_cosim shell of the product logic for the transistor loop deck (Icarus,
// simulation="ivlng"). It adds nothing to the logic: it packs pll_ctrl's ports into words and
// plays the run's register file through pll_ctrl's real register port.
//
// Words: ngspice's Icarus shim carries each Verilog port in one 32-bit word (wider ports hang
// it), so the output vector leaves as 16-bit words; d_cosim takes one input list and one output
// list, most significant bit first, so the SPICE lists read left to right as the fields below:
//
//   din  [4:0]  = { ref, early, rst_n, pmode, cnt_clk }
//   dout [83:0] = { coarse[6:0], fine[63:0], div_rst, clk_en, lock, lol, code[5:0], state[2:0] }
//                 (code and state only for plots)
//
// Register file: `regs.hex` in the run folder (ngspice's working directory), read at time 0
// with $readmemh: hex words in pairs, address then data (tb/cosim/regs.py writes it; a missing
// or empty file stops the simulation). After the deck's reset pulse (rst_n low, then high) the
// shell writes each pair through reg_we/reg_addr/reg_wdata, clocking pll_ctrl's ref_clk from its
// own 4 GHz clock (a fall samples each write; 0.25 ns a pair). regs.py puts CTRL first with
// enable off and last with the run's own value.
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
    input  logic [4:0]  din0,    // din[4:0]
    output logic [3:0]  dout5,   // dout[83:80]
    output logic [15:0] dout4,
    output logic [15:0] dout3,
    output logic [15:0] dout2,
    output logic [15:0] dout1,
    output logic [15:0] dout0    // dout[15:0]
);
    wire ref_in  = din0[4];
    wire early   = din0[3];
    wire rst_n   = din0[2];
    wire pmode   = din0[1];
    wire cnt_clk = din0[0];

    // ---------------------------------------------------------------- the register file
    localparam int NMAX = 64;                   // pairs
    logic [15:0] mem [0:2 * NMAX - 1];
    logic        loading = 1'b1, own_clk = 1'b0, reg_we = 1'b0;
    logic [4:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    int          npairs = 0;

    initial begin
        for (int i = 0; i < 2 * NMAX; i++) mem[i] = 16'hxxxx;
        $readmemh("regs.hex", mem);
        // (a reduction XOR is x when any bit is: Icarus 13 misjudged $isunknown of an indexed word)
        while (npairs < NMAX && (^mem[2 * npairs]) !== 1'bx && (^mem[2 * npairs + 1]) !== 1'bx)
            npairs++;
        if (npairs == 0) $fatal(1, "pll_ctrl_cosim: regs.hex missing, empty or unreadable");
        // the deck's reset pulse: pll_ctrl's registers to their defaults, then the file
        wait (rst_n === 1'b0);
        wait (rst_n === 1'b1);
        #0.05;
        for (int i = 0; i < npairs; i++) begin
            reg_addr = mem[2 * i][4:0]; reg_wdata = mem[2 * i + 1]; reg_we = 1'b1;
            #0.0625 own_clk = 1'b1;
            #0.0625 own_clk = 1'b0;                // the write is taken on this fall
            #0.0625 reg_we = 1'b0;
            #0.0625;
        end
        loading = 1'b0;                             // ref_clk: the deck's REF once pmode is low
    end
    // the hand-over waits for pmode low and REF low (no edge made by the switch)
    logic run_ref = 1'b0;
    always @(loading or pmode or ref_in)
        if (!loading && pmode !== 1'b1 && ref_in === 1'b0) run_ref = 1'b1;

    // ---------------------------------------------------------------- the logic
    wire         ref_clk = run_ref ? ref_in : own_clk;
    logic [15:0] reg_rdata;
    logic [6:0]  coarse;
    logic [63:0] fine;
    logic        div_rst, clk_en, lock, lol;

    pll_ctrl u_ctrl (.ref_clk, .rst_n, .early, .cnt_clk, .reg_we, .reg_addr, .reg_wdata,
                     .reg_rdata, .coarse, .fine, .div_rst, .clk_en, .lock, .lol);

    assign {dout5, dout4, dout3, dout2, dout1, dout0} =
        {coarse, fine, div_rst, clk_en, lock, lol, u_ctrl.code, u_ctrl.state};
endmodule
