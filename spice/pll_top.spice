* pll_top: the whole loop, one level above the blocks (hand-written SPICE).
*
*   dco ==> dco_buf ==> div32 --div--> sa_latch (arbiter of DIV against REF) --> sr_latch --> early
*                         |  tap4 --> clk_buf --> clk_fabric (0.5 pF spine)
*   logic (rtl/pll_ctrl.sv in d_cosim, Icarus, clocked on ref fall): its own REF branch, early and
*   the /4 tap in; coarse0..6, fine0..63, div_rst, div_sel0..2, clk_en, lock, lol out; code0..5
*   and st0..2 out for the plots.
*
* Each block is the real cell (build/netlist, spice/dco.spice, spice/div32.spice) or its
* behavioural stand-in (tb/behav), of the same name and ports: the deck chooses by what it
* includes. The bench compiles pll_ctrl_cosim.vvp (iverilog -g2012) and writes regs.hex into the
* run folder.
*
* Detector polarity (the detector cells' notes): sa_latch pulls outn low when the DIV edge came
* before the REF edge; outn sets the SR latch (s_b), so early = q = 1 means DIV before REF (DCO
* fast). rtl/pi_filter.sv then lowers the fine code (FINE_SLOWS = 0 in rtl/pll_ctrl.sv: a higher
* fine code raises the DCO frequency, since a high line turns its tail unit off).
* divb is not used by the detector; it stays on its node.
*
* Preset codes, gains and modes reach the logic through its registers (regs.hex in the run folder),
* written one pair a pulse of ld_clk, the bench's load clock (the deck gives a short train of
* pulses after the reset; tb/cosim/regs.py load_pulses counts them).
* ref_in: the reference from its source (the deck gives it a 50 ohm source impedance); ref_buf makes
* `ref`, the detector's alone, with the same stages as div_drv on DIV (DR-10). The logic takes REF
* from its own copy of ref_buf (`refl`, DR-29), so that the routed clock tree behind its clock pin
* never loads the detector's REF; that branch's delay (the loop bench's ref_logic_*_ps) enters the
* flow's constraint on `early` and the restart landing.
* div_sel0..2: the divider's reset-state select (div32's header: landing index n, first DIV edge
* n - 3 DCO cycles from index 3's); the logic moves it only while div_rst is high.
.subckt pll_top ref_in rst_n pmode ld_clk clk_fabric vdd_dco vdd_ck vdd_d vss iref

* ---- analog loop ----
xrb ref_in ref vdd_ck vss ref_buf
* the REF wire to the detector, local, as div32's on DIV; fixed, since the logic has its own branch
xwref ref vss cparasitic C=5f
* the logic's REF: its own copy of ref_buf (DR-29); its load an estimate until the flow is routed:
* the clock-tree root's pin behind about 200 um of route, about 40 fF
xrbl ref_in refl vdd_ck vss ref_buf
xwrefl refl vss cparasitic C=40f
* the coarse latch's clock: REF through its own copy of ref_buf, so that the detector's REF load is
* unchanged (DR-29); the logic launches coarse on REF fall and the core's latch passes all seven
* bits together at REF rise (DR-19, DR-30)
xrbc ref_in cclk vdd_ck vss ref_buf
xwcclk cclk vss cparasitic C=10f
xdco outp outn coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 cclk
+ fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ iref vdd_dco vss dco
xbuf outp outn dck dckb vdd_ck vss dco_buf
xdiv dck div_rst div_sel0 div_sel1 div_sel2 div divb tap4 vdd_ck vss div32
xsa ref div sap san vdd_ck vss sa_latch
xsr san sap early earlyb vdd_ck vss sr_latch
xck tap4 clk_en_l clk_fabric vdd_ck vss clk_buf
* the fabric clock spine
cspine clk_fabric vss 0.5p

* ---- logic ----
* The product top rtl/pll_ctrl.sv in its d_cosim shell tb/cosim/pll_ctrl_cosim.sv (Icarus), which
* packs its ports into words and plays the run's register file regs.hex (presets, gains, preset
* mode, written into the run folder by the bench: tb/cosim/regs.py) through its register port.
* bridges: every delay, rise and fall set (XSPICE defaults to 1 ns); threshold at vdd/2
.model pll_a2d adc_bridge in_low={0.5 * vdd - 0.001} in_high={0.5 * vdd + 0.001} rise_delay=1p fall_delay=1p
.model pll_d2a dac_bridge out_low=0 out_high={vdd} out_undef={0.5 * vdd} t_rise=10p t_fall=10p
.model pll_logic d_cosim simulation="ivlng" sim_args=["pll_ctrl_cosim.vvp"] delay=1p

* din = {ref, early, rst_n, pmode, cnt_clk, ld_clk}: REF from the logic's branch (refl), the SR
* latch's decision, the deck's reset and preset mode, the /4 tap for the band counter, and the
* deck's load clock
ain [refl early rst_n pmode tap4 ld_clk] [d_ref d_early d_rstn d_pmode d_cnt d_ld] pll_a2d

* dout = {coarse[6:0], fine[63:0], div_rst, div_sel[2:0], clk_en, lock, lol, code[5:0], state[2:0]}
alogic [d_ref d_early d_rstn d_pmode d_cnt d_ld]
+ [d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_f63 d_f62 d_f61 d_f60 d_f59 d_f58 d_f57 d_f56 d_f55 d_f54 d_f53 d_f52 d_f51 d_f50 d_f49 d_f48 d_f47 d_f46 d_f45 d_f44 d_f43 d_f42 d_f41 d_f40 d_f39 d_f38 d_f37 d_f36 d_f35 d_f34 d_f33 d_f32 d_f31 d_f30 d_f29 d_f28 d_f27 d_f26 d_f25 d_f24 d_f23 d_f22 d_f21 d_f20 d_f19 d_f18 d_f17 d_f16 d_f15 d_f14 d_f13 d_f12 d_f11 d_f10 d_f9 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+ d_divrst d_ds2 d_ds1 d_ds0 d_clken d_lock d_lol d_k5 d_k4 d_k3 d_k2 d_k1 d_k0 d_s2 d_s1 d_s0] pll_logic

aout [d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_f63 d_f62 d_f61 d_f60 d_f59 d_f58 d_f57 d_f56 d_f55 d_f54 d_f53 d_f52 d_f51 d_f50 d_f49 d_f48 d_f47 d_f46 d_f45 d_f44 d_f43 d_f42 d_f41 d_f40 d_f39 d_f38 d_f37 d_f36 d_f35 d_f34 d_f33 d_f32 d_f31 d_f30 d_f29 d_f28 d_f27 d_f26 d_f25 d_f24 d_f23 d_f22 d_f21 d_f20 d_f19 d_f18 d_f17 d_f16 d_f15 d_f14 d_f13 d_f12 d_f11 d_f10 d_f9 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+ d_divrst d_ds2 d_ds1 d_ds0 d_clken d_lock d_lol d_k5 d_k4 d_k3 d_k2 d_k1 d_k0 d_s2 d_s1 d_s0]
+ [coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ div_rst div_sel2 div_sel1 div_sel0 clk_en_l lock lol code5 code4 code3 code2 code1 code0 st2 st1 st0] pll_d2a
.ends pll_top
