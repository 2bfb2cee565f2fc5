* sa_latch (behavioural stand-in, tb/behav: for the quick loop only, never product)
* Same name and ports as the real cell: an arbiter clocked by REF that compares the DIV edge
* against the REF edge. While ref is low its state x (on 1 pF) is reset to 0; from the REF rise
* (ref enters as a linear gate, ref/vdd_ck) x integrates (div - ref) and regenerates (3 ps),
* saturating at +-1; the input term fades as x saturates, so a later input change cannot
* overturn the decision. Outputs precharged high; x > 0 (the DIV edge came first) pulls outn
* low, x < 0 pulls outp low. Outputs from ideal sources (no supply current).
.subckt sa_latch ref div outp outn vdd_ck vss
bx vss x i = 1p * (min(max(v(ref,vss) / v(vdd_ck,vss), 0), 1)
+    * (1 - v(x,vss) * v(x,vss)) * ((v(div) - v(ref)) / v(vdd_ck,vss) / 12p + v(x,vss) / 3p)
+    - (1 - min(max(v(ref,vss) / v(vdd_ck,vss), 0), 1)) * v(x,vss) / 10p)
cx x vss 1p
rx x vss 1g
bop outp vss v = v(vdd_ck,vss) * (0.5 + 0.5 * tanh((v(x,vss) + 0.5) / 0.05))
bon outn vss v = v(vdd_ck,vss) * (0.5 - 0.5 * tanh((v(x,vss) - 0.5) / 0.05))
.ends sa_latch
