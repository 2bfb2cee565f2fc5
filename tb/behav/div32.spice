* div32 (behavioural stand-in, tb/behav: for the quick loop only, never product)
* Same name and ports as the real spice/div32.spice. Five master-slave toggle stages, each
* clocked by the previous stage's output rise; states are 0..1 V on 1 pF, followed through
* gated 3 ps time constants (analog, so edges are not put on the time grid). rst clears every
* stage at once. tap4 is the second stage (/4). The fifth stage is retimed to clk by one more
* master-slave (one clk cycle later), and the DIV rise is made algebraically from the clk
* waveform itself: div = max(held, next * clk/vdd_ck), so the rise keeps the clk edge's shape and
* its sub-step timing on the 1.25 ps time grid (a sharp gate or a fast follower in the path puts
* the edge on, or near, a time point). The chain's delay (beh_div_td) is in the stand-in DCO's
* output phase (tb/behav/dco.spice), where it is exact. divb = vdd_ck - div. Outputs from ideal sources (no
* supply current). sel0..2 (the real divider's reset-state select) are taken and not used: the
* stand-in restarts at landing index 3 only (div_sel 000, which preset mode holds).
.subckt div32 clk rst sel0 sel1 sel2 div divb tap4 vdd_ck vss
* the first stage's clock and the restart, as 0..1 fractions of vdd_ck
bg0 g0 vss v = 0.5 * (1 + tanh((v(clk,vss) / v(vdd_ck,vss) - 0.5) / 0.03))
br r vss v = 0.5 * (1 + tanh((v(rst,vss) / v(vdd_ck,vss) - 0.5) / 0.03))
xs1 g0 r q1 vss div32_stage
xs2 q1 r q2 vss div32_stage
xs3 q2 r q3 vss div32_stage
xs4 q3 r q4 vss div32_stage
xs5 q4 r q5 vss div32_stage
bt4 tap4 vss v = 0.5 * v(vdd_ck,vss) * (1 + tanh((v(q2,vss) - 0.5) / 0.03))
* retiming stage: master rm follows q5 (restored) while clk is below 0.2 vdd_ck, slave rq
* follows rm while clk is above 0.8 vdd_ck; so rm is settled, and clk low, before the edge that
* div follows
brm vss rm i = 0.333 * (1 - v(r,vss)) * (0.5 - 0.5 * tanh((v(clk,vss) / v(vdd_ck,vss) - 0.2) / 0.03))
+    * (0.5 + 0.5 * tanh((v(q5,vss) - 0.5) / 0.05) - v(rm,vss))
crm rm vss 1p
rrm rm vss 1g
brq vss rq i = 0.333 * ((1 - v(r,vss)) * (0.5 + 0.5 * tanh((v(clk,vss) / v(vdd_ck,vss) - 0.8) / 0.03))
+    * (v(rm,vss) - v(rq,vss)) - v(r,vss) * v(rq,vss))
crq rq vss 1p
rrq rq vss 1g
bd div vss v = v(vdd_ck,vss) * max(v(rq,vss), (0.5 + 0.5 * tanh((v(rm,vss) - 0.5) / 0.05))
+    * min(max(v(clk,vss) / v(vdd_ck,vss), 0), 1))
bdb divb vss v = v(vdd_ck,vss) - v(div,vss)
.ends div32

* one toggle stage: c = clock (0..1 V), r = clear (0..1), q = state (0..1 V)
* master m follows NOT q while the clock is low; q follows m while it is high (gm = 1 pF / 3 ps);
* each follows the other's restored logic level (a tanh of it), so the levels stay at 0 and 1
.subckt div32_stage c r q vss
bm vss m i = 0.333 * ((1 - v(r,vss)) * (0.5 - 0.5 * tanh((v(c,vss) - 0.5) / 0.03))
+    * (0.5 - 0.5 * tanh((v(q,vss) - 0.5) / 0.05) - v(m,vss)) - v(r,vss) * v(m,vss))
cm m vss 1p
rm m vss 1g
bq vss q i = 0.333 * ((1 - v(r,vss)) * (0.5 + 0.5 * tanh((v(c,vss) - 0.5) / 0.03))
+    * (0.5 + 0.5 * tanh((v(m,vss) - 0.5) / 0.05) - v(q,vss)) - v(r,vss) * v(q,vss))
cq q vss 1p
rq q vss 1g
.ends div32_stage
