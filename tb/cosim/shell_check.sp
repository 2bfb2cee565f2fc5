* shell_check: pll_ctrl's d_cosim shell (tb/cosim/pll_ctrl_cosim.sv) in ngspice, digital stimuli
* only: the register file played through the real port after the reset pulse (a pair a pulse of
* the deck's load clock), the codes held while pmode is high with REF running, the filter loaded
* at the first REF fall after pmode falls, and the gear shift to TRACK. Run by tb/rtl/run.py in a folder holding pll_ctrl_cosim.vvp and a
* regs.hex from tb/cosim/regs.py (preset mode, coarse 70, fine 40, beta_acq 3, gear 8).
* Known answers: at 15 ns coarse 70, code 40, state 0 (RESET), div_rst 0, fine39 high, fine40
* low; at 23 ns (after REF's fall at 22 ns) state 4 (ACQUIRE), code 43 (preset + beta_acq: early
* low, the DCO slow); at 390 ns state 5 (TRACK, the signs alternating from 60 ns).
.model a2d adc_bridge in_low=0.599 in_high=0.601 rise_delay=1p fall_delay=1p
.model d2a dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=10p t_fall=10p
.model logic d_cosim simulation="ivlng" sim_args=["pll_ctrl_cosim.vvp"] delay=1p
* REF from 2 ns (rises at 2 + 8k ns, falls at 6 + 8k ns); the logic's reset 0.11 to 1 ns as the
* loop deck's; pmode released at 16 ns (REF low); early low, then alternating from 60.3 ns
vref ref 0 pulse(0 1.2 2n 20p 20p 3.98n 8n)
vrst rst_n 0 pwl(0 1.2 0.1n 1.2 0.11n 0 1n 0 1.01n 1.2)
vpm pmode 0 pwl(0 1.2 16n 1.2 16.01n 0)
vea early 0 pulse(0 1.2 60.3n 10p 10p 7.98n 16n)
vcnt cnt 0 0
* the load clock: six pulses from 1.05 ns, 0.25 ns apart (tb/cosim/regs.py load_clock(6)), one a
* register pair of the file
vld ld_clk 0 pwl(0 0 1.05e-09 0 1.07e-09 1.2 1.175e-09 1.2 1.195e-09 0 1.3e-09 0 1.32e-09 1.2
+ 1.425e-09 1.2 1.445e-09 0 1.55e-09 0 1.57e-09 1.2 1.675e-09 1.2 1.695e-09 0 1.8e-09 0
+ 1.82e-09 1.2 1.925e-09 1.2 1.945e-09 0 2.05e-09 0 2.07e-09 1.2 2.175e-09 1.2 2.195e-09 0
+ 2.3e-09 0 2.32e-09 1.2 2.425e-09 1.2 2.445e-09 0)
ain [ref early rst_n pmode cnt ld_clk] [d_ref d_early d_rstn d_pm d_cnt d_ld] a2d
* din = {ref, early, rst_n, pmode, cnt_clk, ld_clk}
* dout = {coarse[6:0], fine[63:0], div_rst, div_sel[2:0], clk_en, lock, lol, code[5:0], state[2:0]}
alogic [d_ref d_early d_rstn d_pm d_cnt d_ld] [d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_f63 d_f62 d_f61 d_f60
+ d_f59 d_f58 d_f57 d_f56 d_f55 d_f54 d_f53 d_f52 d_f51 d_f50 d_f49 d_f48 d_f47 d_f46 d_f45 d_f44
+ d_f43 d_f42 d_f41 d_f40 d_f39 d_f38 d_f37 d_f36 d_f35 d_f34 d_f33 d_f32 d_f31 d_f30 d_f29 d_f28
+ d_f27 d_f26 d_f25 d_f24 d_f23 d_f22 d_f21 d_f20 d_f19 d_f18 d_f17 d_f16 d_f15 d_f14 d_f13 d_f12
+ d_f11 d_f10 d_f9 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_divrst d_ds2 d_ds1 d_ds0 d_clken d_lock d_lol d_k5
+ d_k4 d_k3 d_k2 d_k1 d_k0 d_s2 d_s1 d_s0] logic
aout [d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_f63 d_f62 d_f61 d_f60 d_f59 d_f58 d_f57 d_f56 d_f55 d_f54
+ d_f53 d_f52 d_f51 d_f50 d_f49 d_f48 d_f47 d_f46 d_f45 d_f44 d_f43 d_f42 d_f41 d_f40 d_f39 d_f38
+ d_f37 d_f36 d_f35 d_f34 d_f33 d_f32 d_f31 d_f30 d_f29 d_f28 d_f27 d_f26 d_f25 d_f24 d_f23 d_f22
+ d_f21 d_f20 d_f19 d_f18 d_f17 d_f16 d_f15 d_f14 d_f13 d_f12 d_f11 d_f10 d_f9 d_f8 d_f7 d_f6 d_f5
+ d_f4 d_f3 d_f2 d_f1 d_f0 d_divrst d_ds2 d_ds1 d_ds0 d_clken d_lock d_lol d_k5 d_k4 d_k3 d_k2 d_k1 d_k0 d_s2 d_s1
+ d_s0] [coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 fine63 fine62 fine61 fine60 fine59
+ fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45
+ fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31
+ fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17
+ fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2
+ fine1 fine0 div_rst div_sel2 div_sel1 div_sel0 clk_en lock lol code5 code4 code3 code2 code1 code0 st2 st1 st0] d2a
.control
set num_threads=1
tran 5p 400n 0 20p
let coarse = (64*v(coarse6)+32*v(coarse5)+16*v(coarse4)+8*v(coarse3)+4*v(coarse2)+2*v(coarse1)+v(coarse0))/1.2
let code = (32*v(code5)+16*v(code4)+8*v(code3)+4*v(code2)+2*v(code1)+v(code0))/1.2
let st = (4*v(st2)+2*v(st1)+v(st0))/1.2
meas tran c15 find coarse at=15n
meas tran k15 find code at=15n
meas tran s15 find st at=15n
meas tran d15 find v(div_rst) at=15n
meas tran f39 find v(fine39) at=15n
meas tran f40 find v(fine40) at=15n
meas tran s23 find st at=23n
meas tran k23 find code at=23n
meas tran s390 find st at=390n
.endc
.end
