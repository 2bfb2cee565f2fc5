# Logic timing at the slow library (DR-21, DR-23, DR-24, reset)

A quick check, not the routed flow: `flow/quick_sta.sh` maps pll_ctrl with Yosys (read_slang, the
flow's abc_speed script, ABC aimed at 4 ns) onto sg13g2_stdcell_slow_1p08V_125C, places it
roughly in OpenROAD (40 % utilisation, the fine and coarse pins on the DCO's side), buffers and
sizes it (repair_design, fanout 16; repair_timing, setup), estimates the wires from the placement,
and times it in OpenSTA with ideal clocks (no clock tree): REF 125 MHz, the logic on its fall, 5 %
derate (late 1.05, early 0.95), `early` 518 ps after REF rise, the fine and coarse lines, div_rst
and clk_en against REF rise (half a cycle, 4 ns), 20 fF a port. About 1.3 CPU-minutes
(3.5 before the repairs, whose one-cycle product needed more repair_timing). Outside CI.

Before: `bash flow/quick_sta.sh build/base/rtl`, the script at fb59cc6, rtl/ of 41a7648
(`git archive 41a7648 rtl | tar -x -C build/base`). After: `bash flow/quick_sta.sh` at fb59cc6.
Slack in ns, worst path of each group:

| Paths | Before (41a7648) | After (fb59cc6) | Worst path after |
|---|---|---|---|
| into band_search's flops (DR-21), one REF cycle | -3.514 (c2 to p1: 11.27 ns) | +1.058 | the band counter's count to u_try (early decision) |
| fine and coarse lines against REF rise (DR-23) | -2.283 (pi_filter's trk through the integrator's adders) | -0.526 | the sequencer's hold (CTRL.enable, state) to fine[22] |
| from `early` (DR-24) | +0.910 (to trk, through the reversal count) | +3.041 | to sign_q, its only flop |
| into pi_filter's flops, one REF cycle | +0.910 | +0.758 | sign_q to code_u |
| hold | +0.282 | +0.243 | the register port's inputs |
| whole design, setup | -3.514 | -0.526 | |

DR-21 closes: the product is shift and add (one bit of KF_INV a REF cycle, a 14-bit add), 52 REF
cycles for the three products, and the margins are registered before FIN.

DR-23 misses by 0.53 ns in this estimate. The integrator's path to the lines is gone (the
registered candidates code_u and code_d reach the lines with +0.537), but what remains after the
fall still does not settle in 4 ns here. By start (after, the same run): sign_q -0.420, the
filter's run flop -0.282, the sequencer's state and the CTRL register -0.526 (through seq's
f_hold and f_acc decode, then the filter's preset mux), seq's p_acc +0.074, and every coarse path
+1.395 or more. Why: sign_q drives about 60 loads (the candidate muxes, the integrator, the gear
and the lock detector), so its buffer tree costs about 0.6 ns before the sign mux; the preset mux
is a second level after it; and in each failing path one small gate of the decoder drives a
placement wire of 0.8 to 1.4 ns (a221oi_1, o21ai_1 toward the pins). Left for the routed flow
and for the owners of seq: the hold and preset codes registered in the sequencer (f_hold, f_acc
from flops, so that only the sign mux and the decoder follow a flop), the decoder's last gates
sized to the lines, and the pins placed beside the decoder.

DR-24: `early` reaches sign_q alone; its slack rose from +0.910 to +3.041 (3.48 ns budget).

Reset: the REF-fall domain's release (sync2 u_rst in pll_ctrl, about 750 flops through the
buffer tree) meets recovery with +4.541 and removal with +1.256 (the same run after); band_counter's cnt_clk side (u_rst, two flops) meets
recovery with +0.470 at 1 GHz. regs takes rst_n itself (each flop holds its default until
written, and the d_cosim shell writes at the first REF fall after the reset).

Logic bench (`python3 tb/rtl/run.py` at 95c5a20): 376 passed, 0 failed, 242.9 CPU-s; the same
command at 41a7648 just before on this machine: 362 passed, 235.5 CPU-s. tb_logic's new cases
(31 checks in all) take about 1.5 CPU-s; the model's cases cost the same before and after
(fail_high at typ 6.7 to 6.9 CPU-s each, run in turn).
