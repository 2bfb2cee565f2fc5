* sa_latch (behavioural stand-in, tb/behav: for the quick loop and the settling run only, never product)
* Same name and ports as the real cell: an arbiter clocked by REF that decides whether the DIV edge
* came before the REF edge, with its tie (the DIV - REF time at which it decides either way) set
* near the deck's .param beh_tie (the real detector's tie, measured in the loop deck of the same
* run; 0 in the quick loop). REF and DIV enter as fractions of vdd_ck through four-section RC
* ladders of Elmore delay 30 ps each, REF's beh_tie / 0.773 more (or DIV's -beh_tie / 0.773 more:
* a ladder's middle crossing comes at about 0.773 of its Elmore delay, as in ref_buf's), so DIV
* about beh_tie after REF sits at the tie (only about: the settling run measures the stand-in's own
* tie and prints it).
* The decision x (-1..1, on 1 pF) gathers (d - 1/2) weighted by REF's own slope, a window about
* REF's middle crossing; past 98 % of REF x regenerates (3 ps) to +-1; below 2 % it resets (10 ps).
* x > 0: DIV came first, which pulls outn low (outp for x < 0); both outputs are high while REF is
* low. Outputs from ideal sources (no supply current).
.subckt sa_latch ref div outp outn vdd_ck vss
bri ri vss v = v(ref,vss) / v(vdd_ck,vss)
rr1 ri r1 1k
cr1 r1 vss {(30p + max(beh_tie, 0) / 0.773) / 10k}
rr2 r1 r2 1k
cr2 r2 vss {(30p + max(beh_tie, 0) / 0.773) / 10k}
rr3 r2 r3 1k
cr3 r3 vss {(30p + max(beh_tie, 0) / 0.773) / 10k}
rr4 r3 r4 1k
cr4 r4 vss {(30p + max(beh_tie, 0) / 0.773) / 10k}
bdi di vss v = v(div,vss) / v(vdd_ck,vss)
rd1 di d1 1k
cd1 d1 vss {(30p + max(-beh_tie, 0) / 0.773) / 10k}
rd2 d1 d2 1k
cd2 d2 vss {(30p + max(-beh_tie, 0) / 0.773) / 10k}
rd3 d2 d3 1k
cd3 d3 vss {(30p + max(-beh_tie, 0) / 0.773) / 10k}
rd4 d3 d4 1k
cd4 d4 vss {(30p + max(-beh_tie, 0) / 0.773) / 10k}
* REF's fraction r (restored) and its slope: i(vrs) = 1 pF x dr/dt
br rr vss v = 0.5 * (1 + tanh((v(r4,vss) - 0.5) / 0.15))
bd dd vss v = 0.5 * (1 + tanh((v(d4,vss) - 0.5) / 0.15))
vrs rr rc 0
crs rc vss 1p
bx vss x i = 10 * (v(dd,vss) - 0.5) * i(vrs) * (1 - v(x,vss) * v(x,vss))
+    + 1p * 0.5 * (1 + tanh((v(rr,vss) - 0.98) / 0.005)) * (1 - v(x,vss) * v(x,vss)) * v(x,vss) / 3p
+    - 1p * 0.5 * (1 - tanh((v(rr,vss) - 0.02) / 0.005)) * v(x,vss) / 10p
cx x vss 1p
rx x vss 1g
bop outp vss v = v(vdd_ck,vss) * (1 - 0.5 * (1 + tanh((v(rr,vss) - 0.98) / 0.005))
+    * 0.5 * (1 + tanh((-v(x,vss) - 0.5) / 0.05)))
bon outn vss v = v(vdd_ck,vss) * (1 - 0.5 * (1 + tanh((v(rr,vss) - 0.98) / 0.005))
+    * 0.5 * (1 + tanh((v(x,vss) - 0.5) / 0.05)))
.ends sa_latch
