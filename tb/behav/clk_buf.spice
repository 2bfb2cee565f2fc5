* clk_buf (behavioural stand-in, tb/behav: for the quick loop only, never product)
* Same name and ports as the real cell: out = in AND en, pulled to vdd_ck or vss through 50 ohm
* (25 ps into the 0.5 pF spine that the top level hangs on out); the spine's charge comes from
* vdd_ck, so the supply sees it.
.subckt clk_buf in en out vdd_ck vss
bup vdd_ck out i = 20m * v(vdd_ck,out) * (0.25 * (1 + tanh((v(in,vss) / v(vdd_ck,vss) - 0.5) / 0.03))
+    * (1 + tanh((v(en,vss) / v(vdd_ck,vss) - 0.5) / 0.03)))
bdn out vss i = 20m * v(out,vss) * (1 - 0.25 * (1 + tanh((v(in,vss) / v(vdd_ck,vss) - 0.5) / 0.03))
+    * (1 + tanh((v(en,vss) / v(vdd_ck,vss) - 0.5) / 0.03)))
.ends clk_buf
