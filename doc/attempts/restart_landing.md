# Restart landing (DR-3, DR-25): attempts

The divider's restart into ACQUIRE must put its first DIV edge within 0.3 ns of the next REF rise
at every corner. The restart and its retime end 16.8, 18.2 and 16.0 DCO cycles after the REF fall
at typ, slow and fast (model/params/*.txt: div_retime_cycles + div_restart_cycles), a 550 ps
spread that no fixed reset state centres, and the die does not know its corner.

## The design (rtl/seq.sv, state FINE; rtl/pll_ctrl.sv div_sel)

- Landing index n = 0..7: div_sel's reset states move the first DIV edge by n - 3 DCO cycles from
  index 3 (div_sel 000, the divider as before): stage 0 -1, stage 1 -2, stage 2 +4.
- After the gain count (DR-28) and its arithmetic, at the code predicted from the measured gain,
  three trial restarts: div_rst held one REF cycle with div_sel set at the fall that raises it,
  released on a REF fall; pi_filter's one `early` flop takes the detector's decision on the first
  DIV edge at the next fall; seq reads it one fall later and raises div_rst again for the next
  trial. Three REF cycles a trial.
- A binary search over the lowest late index k (the edge after REF): trials at 4, then 2 or 6,
  then one more; `early` (DIV before REF) moves the search up. The index kept is k (0 when all
  trials came late, 7 when none did): its first edge lies 0 to 1 DCO cycle after REF.
- The final restart follows the last trial at once (held one REF cycle, released into ACQUIRE),
  so the DCO's phase against REF has drifted only 3 REF cycles since the trial.
- The bound is one DCO cycle (250 ps), not half of one: the release is retimed to a DCO edge whose
  wait is uniform over a cycle and unknown, so the sign alone cannot tell k from k - 1 better.
- div_rst and div_sel each leave one flop (DR-22); div_sel changes only at a fall that leaves
  div_rst high. LAND (register 0x1B [2:0]) reads the index kept.

## The model (model/pll_analog.sv)

The first DIV edge after the retimed release comes D(n) DCO cycles later, D linear through
(0, div_restart_cycles_n0), (3, div_restart_cycles), (7, div_restart_cycles_n7), which
model/fit_params.py takes from div_bench's div_restart_delay_cycles_n0 and _n7; the committed
model/params/*.txt have no such figures, so D(n) = D(3) + n - 3 there. div_rst reaches the
divider div_rst_delay_ps after the logic's REF fall (default 0: no figure from the flow yet).
pll_model asserts the landing (|DIV - REF| <= 300 ps at the first REF rise after each restart
into ACQUIRE) in every scenario.

## Figures

1. The model's cold starts on the register defaults, `python3 model/run_model.py --cold CORNER`
   (the blocks bench's sweep across the least overlapping pair, then its 3 x 3 phase grid, on
   model/params/CORNER.txt), at commit 2053f9b (the RTL and the model as at e8cf7a8):

   | Corner | Cold starts | Worst first DIV edge - REF | Over 300 ps | Assertions failed |
   |---|---|---|---|---|
   | typ | 77 | +244.1 ps | 0 | 0 |
   | slow | 40 | +249.2 ps | 0 | 0 |
   | fast | 83 | +239.7 ps | 0 | 0 |

   Before (DR-25, programmed for each corner, fixed reset state): +313 ps typ, +689 ps slow,
   -132 ps fast.

2. The logic bench's case `landing` (`python3 tb/rtl/run.py`; the cases alone: vvp on
   build/rtl/tb_pll.vvp with +case=landing +params=model/params/CORNER.txt), at 2053f9b: a cold
   start, then the divider's restart delay moved 2.3 DCO cycles earlier and a new search.

   | Corner | Trials (index: DIV - REF) | Kept | Landing | After the 2.3-cycle move |
   |---|---|---|---|---|
   | typ | 4: +492, 2: -7, 3: +242 ps | 3 | +242 ps | 4, 6, 5; kept 5, +196 ps |
   | slow | 4: +712, 2: +212, 1: -39 ps | 2 | +211 ps | 4, 2, 3; kept 3, +48 ps |
   | fast | 4: +359, 2: -140, 3: +110 ps | 3 | +110 ps | 4, 6, 5; kept 6, +191 ps |

3. The logic's own delay at div_rst (REF fall to the divider's release, which the flow has not
   measured): `python3 model/run_model.py --cold slow --out build/model_cold/slow_dD
   div_rst_delay=D` at e8cf7a8: D = 300 ps: worst +220.5 ps, 0 of 40 over 300 ps; D = 450 ps:
   worst +366.5 ps, 14 of 40 over 300 ps (index 0 still late). Slow lands at index 1 to 2 of
   0..7 with no logic delay, so the range's low end holds about 375 ps of it at slow (typ about
   730, fast about 930). A clock tree and a flop at the slow library may well take more: then
   the divider's select must reach earlier (for example stage 3 in it, 8 cycles), or the flow's
   figure must show less.

Left open: the divider's own n0 and n7 restart delays (div_bench, built beside this) replace the
linear assumption when the blocks bench prints them; the logic's delay at div_rst from the flow.
