# lock_typ (at most 40 reference cycles at typical, the worse of both signs): attempts

Each attempt is the loop bench (tb/loop.py) on the whole transistor deck at typ, the logic in
d_cosim; presets from the open-loop segment of the same deck.

1. First closure on transistors (commit 5906a80, `signoff sim build/dev/all.toml loop --corner
   typ`, every leaf cell): presets band 56, fine 33, residual 0.375 unit, fine gain 106.6 kHz a
   unit. The +20 ps run started from +32.9 ps (not 20) and drifted in as expected (about 1 ps a
   cycle at beta_acq 3), but at cycle 16 (2.2 ps of error) DIV crossed its threshold twice within
   7 ps and the bench stopped: the arbiter's kickback on the unbuffered TSPC output (doc/failures.md,
   sa_latch). No lock figure.
2. Matched two-inverter buffers on DIV and REF inside sa_latch (commit 4c18b76), vdd_ck through
   1 ohm and 20 pF in the deck (commit b79f9ba); the clean-clone run of `bash .ci/run` at commit
   b79f9ba: presets band 56, fine 33, residual 0.500 unit; +20 ps: lock at cycle 59, final mean
   -44.4 ps; -20 ps: lock at cycle 11, final mean -31.2 ps; lock_cycles 59, missed. The per-cycle
   codes show the detector's tie at DIV about 31 ps before REF: the +20 ps run kept raising the
   code down to -31 ps, overshot to -44 ps and crept back at the tracking gain (0.1 ps a cycle).
   The offset comes from the ideal 5 ps REF edge against the divider's slow edge through the new
   buffers (a slow input delays an inverter more).
3. REF with 40 ps ramps (0 to 100 %), as the detector's own benches drive it and as a reference
   buffer gives it (commit 2d73d81), the same cells: `signoff sim signoff/pll.toml loop --corner
   typ`: presets as before (band 56, fine 33, residual 0.500 unit); +20 ps: lock at cycle 49,
   final mean -32.5 ps; -20 ps: lock at cycle 2, final mean -23.3 ps; lock_cycles 49, missed.
   The tie moved only from about -31 to about -23 ps: the REF edge is not the main cause. The
   arbiter itself decides "late" while DIV leads REF by up to about 23 ps, so a +20 ps start has
   about 43 ps to travel at beta_acq 3 (0.7 ps a cycle) and winds the integrator up past the tie.
   Best figure: 49 cycles. Next: find the arbiter's systematic offset in its own bench with the
   divider's real edge on DIV (its benches drive DIV with ideal ramps), and remove it at the
   cause; the lock transient plot (doc/plots/lock_transient.png) is this run's.
   The same cells in the clean-clone run of `bash .ci/run` at commit d2ef17a (SIGNOFF OPEN, 33
   minutes on 8 cores): typ 49 (+20 ps) and 2 (-20 ps) as above; slow 54 and 17 (final means -43.4
   and -36.2 ps); fast 39 and 8 (final means -19.0 and -13.2 ps): the tie offset grows from fast to
   slow, as the detector's delay does.
4. The same cells, the loop bench at a 5 ps step (T_DCO/50, against the CI's time limit) with the
   new preset search (uncommitted tb/loop.py, `signoff sim build/dev/all.toml loop
   --corner typ`): presets band 54, fine 23, residual 0.283 unit, fine gain 106.1 kHz a unit;
   +20 ps: lock at cycle 53, final mean -32.5 ps; -20 ps: lock at cycle 2, final mean -23.0 ps;
   power 6.38 mW, duty 50.36 %. The same tie, power and duty as at 1.25 ps: the step does not move
   the loop. The detector alone with the divider's real DIV edge (about 100 ps 10-90 %) against the
   40 ps REF ramp ties at -22.8 ps, and at -0.06 ps with a 40 ps DIV ramp: the slow DIV edge is the
   cause (doc/failures.md).
5. div_drv between the last divider stage and DIV (commit ec0d028, `signoff sim
   build/dev/all.toml loop --corner typ`, the cells of that commit): presets band 54, fine 23,
   residual 0.298 unit in 5 open-loop runs; +20 ps: lock at cycle 23, final mean -2.7 ps; -20 ps:
   lock at cycle 22, final mean -2.1 ps; power 6.39 mW, duty 50.36 %. lock_typ MET (23 against 40).
   doc/plots/lock_transient.png is this run's.
