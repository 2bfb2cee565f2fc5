* pll_top: the whole loop, one level above the blocks (hand-written SPICE).
*
*   dco ==> dco_buf ==> div32 --div--> sa_latch (arbiter of DIV against REF) --> sr_latch --> early
*                         |  tap4 --> clk_buf --> clk_fabric (0.5 pF spine)
*   logic (rtl/ctrl_cosim.sv in d_cosim, Icarus, clocked on ref fall): early in;
*   coarse0..6, fine0..63, div_rst, clk_en out; code0..5 and trk out for the plots.
*
* Each block is the real cell (build/netlist, spice/dco.spice, spice/div32.spice) or its
* behavioural stand-in (tb/behav), of the same name and ports: the deck chooses by what it
* includes. The deck compiles ctrl_cosim.vvp (iverilog -g2012) into its run folder.
*
* Detector polarity (the detector cells' notes): sa_latch pulls outn low when the DIV edge came
* before the REF edge; outn sets the SR latch (s_b), so early = q = 1 means DIV before REF (DCO
* fast). rtl/pi_filter.sv then raises the fine code (FINE_SLOWS = 1: a higher fine code lowers
* the DCO frequency; spice/dco.spice: a high line turns its unit off... see the DCO's notes).
* divb is not used by the detector; it stays on its node.
*
* Parameters: preset codes (pcoarse, pfine) and gains (beta in units; alpha in 1/256 unit;
* gear_rev reversals), held as constant logic inputs; clk_en is the clock-enable register bit.
* ref_in: the reference from its source (the deck gives it a 50 ohm source impedance); ref_buf makes
* `ref`, which the detector and the logic take, with the same stages as div_drv on DIV (DR-10).
.subckt pll_top ref_in rst_n pmode clk_fabric vdd_dco vdd_ck vdd_d vss iref
+ params: pcoarse=64 pfine=32 beta_acq=3 alpha_acq=24 beta_trk=1 alpha_trk=8 gear_rev=8 clk_en=1

* ---- analog loop ----
xrb ref_in ref vdd_ck vss ref_buf
* the REF wire to the detector and the logic clock pin, as div32's on DIV
xwref ref vss cparasitic C=5f
xdco outp outn coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ iref vdd_dco vss dco
xbuf outp outn dck dckb vdd_ck vss dco_buf
xdiv dck div_rst div divb tap4 vdd_ck vss div32
xsa ref div sap san vdd_ck vss sa_latch
xsr san sap early earlyb vdd_ck vss sr_latch
xck tap4 clk_en_l clk_fabric vdd_ck vss clk_buf
* the fabric clock spine
cspine clk_fabric vss 0.5p

* ---- logic ----
* bridges: every delay, rise and fall set (XSPICE defaults to 1 ns); threshold at vdd/2
.model pll_a2d adc_bridge in_low={0.5 * vdd - 0.001} in_high={0.5 * vdd + 0.001} rise_delay=1p fall_delay=1p
.model pll_d2a dac_bridge out_low=0 out_high={vdd} out_undef={0.5 * vdd} t_rise=10p t_fall=10p
.model pll_logic d_cosim simulation="ivlng" sim_args=["ctrl_cosim.vvp"] delay=1p

* timed inputs: ref, early (from the SR latch), reset and preset mode (from the deck)
ain [ref early rst_n pmode] [d_ref d_early d_rstn d_pmode] pll_a2d

* constant inputs: clock enable, preset codes and gains, one bit each (most significant first)
vce a_ce vss {vdd * clk_en}
vpc6 a_pc6 vss {vdd * (floor(pcoarse / 64) - 2 * floor(pcoarse / 128))}
vpc5 a_pc5 vss {vdd * (floor(pcoarse / 32) - 2 * floor(pcoarse / 64))}
vpc4 a_pc4 vss {vdd * (floor(pcoarse / 16) - 2 * floor(pcoarse / 32))}
vpc3 a_pc3 vss {vdd * (floor(pcoarse / 8) - 2 * floor(pcoarse / 16))}
vpc2 a_pc2 vss {vdd * (floor(pcoarse / 4) - 2 * floor(pcoarse / 8))}
vpc1 a_pc1 vss {vdd * (floor(pcoarse / 2) - 2 * floor(pcoarse / 4))}
vpc0 a_pc0 vss {vdd * (floor(pcoarse / 1) - 2 * floor(pcoarse / 2))}
vpf5 a_pf5 vss {vdd * (floor(pfine / 32) - 2 * floor(pfine / 64))}
vpf4 a_pf4 vss {vdd * (floor(pfine / 16) - 2 * floor(pfine / 32))}
vpf3 a_pf3 vss {vdd * (floor(pfine / 8) - 2 * floor(pfine / 16))}
vpf2 a_pf2 vss {vdd * (floor(pfine / 4) - 2 * floor(pfine / 8))}
vpf1 a_pf1 vss {vdd * (floor(pfine / 2) - 2 * floor(pfine / 4))}
vpf0 a_pf0 vss {vdd * (floor(pfine / 1) - 2 * floor(pfine / 2))}
vba3 a_ba3 vss {vdd * (floor(beta_acq / 8) - 2 * floor(beta_acq / 16))}
vba2 a_ba2 vss {vdd * (floor(beta_acq / 4) - 2 * floor(beta_acq / 8))}
vba1 a_ba1 vss {vdd * (floor(beta_acq / 2) - 2 * floor(beta_acq / 4))}
vba0 a_ba0 vss {vdd * (floor(beta_acq / 1) - 2 * floor(beta_acq / 2))}
vbt3 a_bt3 vss {vdd * (floor(beta_trk / 8) - 2 * floor(beta_trk / 16))}
vbt2 a_bt2 vss {vdd * (floor(beta_trk / 4) - 2 * floor(beta_trk / 8))}
vbt1 a_bt1 vss {vdd * (floor(beta_trk / 2) - 2 * floor(beta_trk / 4))}
vbt0 a_bt0 vss {vdd * (floor(beta_trk / 1) - 2 * floor(beta_trk / 2))}
vaa7 a_aa7 vss {vdd * (floor(alpha_acq / 128) - 2 * floor(alpha_acq / 256))}
vaa6 a_aa6 vss {vdd * (floor(alpha_acq / 64) - 2 * floor(alpha_acq / 128))}
vaa5 a_aa5 vss {vdd * (floor(alpha_acq / 32) - 2 * floor(alpha_acq / 64))}
vaa4 a_aa4 vss {vdd * (floor(alpha_acq / 16) - 2 * floor(alpha_acq / 32))}
vaa3 a_aa3 vss {vdd * (floor(alpha_acq / 8) - 2 * floor(alpha_acq / 16))}
vaa2 a_aa2 vss {vdd * (floor(alpha_acq / 4) - 2 * floor(alpha_acq / 8))}
vaa1 a_aa1 vss {vdd * (floor(alpha_acq / 2) - 2 * floor(alpha_acq / 4))}
vaa0 a_aa0 vss {vdd * (floor(alpha_acq / 1) - 2 * floor(alpha_acq / 2))}
vat7 a_at7 vss {vdd * (floor(alpha_trk / 128) - 2 * floor(alpha_trk / 256))}
vat6 a_at6 vss {vdd * (floor(alpha_trk / 64) - 2 * floor(alpha_trk / 128))}
vat5 a_at5 vss {vdd * (floor(alpha_trk / 32) - 2 * floor(alpha_trk / 64))}
vat4 a_at4 vss {vdd * (floor(alpha_trk / 16) - 2 * floor(alpha_trk / 32))}
vat3 a_at3 vss {vdd * (floor(alpha_trk / 8) - 2 * floor(alpha_trk / 16))}
vat2 a_at2 vss {vdd * (floor(alpha_trk / 4) - 2 * floor(alpha_trk / 8))}
vat1 a_at1 vss {vdd * (floor(alpha_trk / 2) - 2 * floor(alpha_trk / 4))}
vat0 a_at0 vss {vdd * (floor(alpha_trk / 1) - 2 * floor(alpha_trk / 2))}
vgr4 a_gr4 vss {vdd * (floor(gear_rev / 16) - 2 * floor(gear_rev / 32))}
vgr3 a_gr3 vss {vdd * (floor(gear_rev / 8) - 2 * floor(gear_rev / 16))}
vgr2 a_gr2 vss {vdd * (floor(gear_rev / 4) - 2 * floor(gear_rev / 8))}
vgr1 a_gr1 vss {vdd * (floor(gear_rev / 2) - 2 * floor(gear_rev / 4))}
vgr0 a_gr0 vss {vdd * (floor(gear_rev / 1) - 2 * floor(gear_rev / 2))}
aconst [a_ce a_pc6 a_pc5 a_pc4 a_pc3 a_pc2 a_pc1 a_pc0
+ a_pf5 a_pf4 a_pf3 a_pf2 a_pf1 a_pf0  a_ba3 a_ba2 a_ba1 a_ba0  a_bt3 a_bt2 a_bt1 a_bt0
+ a_aa7 a_aa6 a_aa5 a_aa4 a_aa3 a_aa2 a_aa1 a_aa0  a_at7 a_at6 a_at5 a_at4 a_at3 a_at2 a_at1 a_at0
+ a_gr4 a_gr3 a_gr2 a_gr1 a_gr0]
+ [d_ce d_pc6 d_pc5 d_pc4 d_pc3 d_pc2 d_pc1 d_pc0
+ d_pf5 d_pf4 d_pf3 d_pf2 d_pf1 d_pf0  d_ba3 d_ba2 d_ba1 d_ba0  d_bt3 d_bt2 d_bt1 d_bt0
+ d_aa7 d_aa6 d_aa5 d_aa4 d_aa3 d_aa2 d_aa1 d_aa0  d_at7 d_at6 d_at5 d_at4 d_at3 d_at2 d_at1 d_at0
+ d_gr4 d_gr3 d_gr2 d_gr1 d_gr0] pll_a2d

* the logic: din = {ref, early, rst_n, preset_mode, clk_en_force, preset_coarse[6:0],
* preset_fine[5:0], beta_acq[3:0], beta_trk[3:0], alpha_acq[7:0], alpha_trk[7:0], gear_rev[4:0]}
* dout = {coarse[6:0], fine[63:0], div_rst, clk_en, tracking, code[5:0]}
alogic [d_ref d_early d_rstn d_pmode d_ce d_pc6 d_pc5 d_pc4 d_pc3 d_pc2 d_pc1 d_pc0
+ d_pf5 d_pf4 d_pf3 d_pf2 d_pf1 d_pf0  d_ba3 d_ba2 d_ba1 d_ba0  d_bt3 d_bt2 d_bt1 d_bt0
+ d_aa7 d_aa6 d_aa5 d_aa4 d_aa3 d_aa2 d_aa1 d_aa0  d_at7 d_at6 d_at5 d_at4 d_at3 d_at2 d_at1 d_at0
+ d_gr4 d_gr3 d_gr2 d_gr1 d_gr0]
+ [d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_f63 d_f62 d_f61 d_f60 d_f59 d_f58 d_f57 d_f56 d_f55 d_f54 d_f53 d_f52 d_f51 d_f50 d_f49 d_f48 d_f47 d_f46 d_f45 d_f44 d_f43 d_f42 d_f41 d_f40 d_f39 d_f38 d_f37 d_f36 d_f35 d_f34 d_f33 d_f32 d_f31 d_f30 d_f29 d_f28 d_f27 d_f26 d_f25 d_f24 d_f23 d_f22 d_f21 d_f20 d_f19 d_f18 d_f17 d_f16 d_f15 d_f14 d_f13 d_f12 d_f11 d_f10 d_f9 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+ d_divrst d_clken d_trk d_k5 d_k4 d_k3 d_k2 d_k1 d_k0] pll_logic

aout [d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_f63 d_f62 d_f61 d_f60 d_f59 d_f58 d_f57 d_f56 d_f55 d_f54 d_f53 d_f52 d_f51 d_f50 d_f49 d_f48 d_f47 d_f46 d_f45 d_f44 d_f43 d_f42 d_f41 d_f40 d_f39 d_f38 d_f37 d_f36 d_f35 d_f34 d_f33 d_f32 d_f31 d_f30 d_f29 d_f28 d_f27 d_f26 d_f25 d_f24 d_f23 d_f22 d_f21 d_f20 d_f19 d_f18 d_f17 d_f16 d_f15 d_f14 d_f13 d_f12 d_f11 d_f10 d_f9 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+ d_divrst d_clken d_trk d_k5 d_k4 d_k3 d_k2 d_k1 d_k0]
+ [coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ div_rst clk_en_l trk code5 code4 code3 code2 code1 code0] pll_d2a
.ends pll_top
