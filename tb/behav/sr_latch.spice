* sr_latch (behavioural stand-in, tb/behav: for the quick loop only, never product)
* Same name and ports as the real cell: a set-reset latch with active-low inputs; s_b low sets
* q, r_b low clears it, both high hold. State y (0..1 V on 1 pF, 3 ps). Outputs from ideal
* sources (no supply current).
.subckt sr_latch s_b r_b q qb vdd_ck vss
by vss y i = 0.333 * ((0.5 - 0.5 * tanh((v(s_b,vss) / v(vdd_ck,vss) - 0.5) / 0.03)) * (1 - v(y,vss))
+    - (0.5 - 0.5 * tanh((v(r_b,vss) / v(vdd_ck,vss) - 0.5) / 0.03)) * v(y,vss))
cy y vss 1p
ry y vss 1g
bq q vss v = v(vdd_ck,vss) * (0.5 + 0.5 * tanh((v(y,vss) - 0.5) / 0.03))
bqb qb vss v = v(vdd_ck,vss) * (0.5 - 0.5 * tanh((v(y,vss) - 0.5) / 0.03))
.ends sr_latch
