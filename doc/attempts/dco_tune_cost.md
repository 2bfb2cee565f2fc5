# dco_tune: CPU cost of the part (cut cost, never coverage): attempts

Aim: at most 11 CPU-minutes a corner (typ, slow, fast) for part dco_tune of the `blocks` bench,
with its figures unchanged within: coverage ends 0.5 MHz, band overlap 0.1 MHz, fine steps 1 kHz,
fine_over_coarse 0.01, ceff and desens 2 %, and the same bands in use.

References (the part as it was, 2.5 ps step, one settle set for every corner):
- typ: 22.0 CPU-minutes (the run at 6344c8c): cover_low
  3.89179, cover_high 4.10953 GHz, band_overlap_min 3.35093 MHz, fine_step_min 82.5592, max 124.29
  kHz, fine_over_coarse 1.93137, ceff_step_af 41.645, desens 70.1964, 69 bands in use (23..91).
- slow: 18.33 CPU-minutes (1097.6 s user + 3.9 s system), `BENCH_JOBS=2 signoff sim
  build/dev/tune.toml blocks --corner slow --samples 0 -D parts=dco_tune`, the working tree at
  d78024c, uncommitted, run as a reference: cover_low 3.89251, cover_high 4.11077 GHz, overlap
  1.45917 MHz, fine_step_min 68.518, max 102.624 kHz, fine_over_coarse 1.23193, ceff 32.931 aF,
  desens 81.630, 57 bands in use (29..85).
- fast: not run as a reference (no time left for it).

Where the time goes (typ): 869 ns of simulated time in six transients (bands0 and bands63 361 ns
each, ends 88 ns, locate 59 ns) at 2.5 ps: 348,000 time points at about 3.7 ms each.

## 1. Profile of one deck (ends0 of the reference, 6 segments, 39.3 ns, typ)
`ngspice -b` on a copy of the deck with `rusage all` after `tran`: 57.3 CPU-s, 15,745 time points,
47,898 Newton iterations (3.04 a point), matrix load 76.9 s of 82.3 s of analysis (93 %), factor
2.2 s, solve 0.8 s. The cost is the device models (about 260 PSP instances, three quarters of them
the fine bank), so it goes with time points x iterations.

## 2. KLU (`.option klu`; the log says "Using KLU as Direct Linear Solver")
57.4 CPU-s against 57.3; the six segment frequencies identical to 0.1 kHz, local steps 82.559 and
90.537 kHz in both. No gain: the solver is 5 % of the time. Not taken.

## 3. Newton tolerances and bypass
reltol 2e-3: 47,579 iterations, 53.9 CPU-s; reltol 5e-3: 47,278, 55.1 CPU-s (the machine loaded;
iterations -1 %); local steps move by at most 3 Hz. abstol 1e-8, vntol 1e-4, reltol 5e-3, chgtol
1e-13 on 10 ns: 12,027 iterations against 12,213. `bypass=1`: the same 12,213. The third iteration
a point is not a tolerance matter. Not taken.

## 4. The fixed step (the same deck)
| step | CPU-s | iterations | band 23 / band 91 against 2.5 ps | (w h)^2/12 | local steps (kHz) |
|---|---|---|---|---|---|
| 2.5 ps | 57.3 | 47,898 | - | - | 82.559, 90.537 |
| 4.0 ps | 37.4 | 31,381 | -547 / -498 ppm | -539 / -487 ppm | 81.814, 90.352 |
| 4.5 ps | 36.1 | 28,443 | -785 / -715 ppm | -774 / -699 ppm | 81.481, 90.054 |
The warp follows the trapezoidal rule's relation for an LC within 2 %; taken back through
f = tan(pi f_sim h)/(pi h) the two steps agree within 35 to 50 kHz (checked exactly on a
trapezoidal LC recurrence in numpy: 0.0001 ppm). The fine step falls by -0.077 kHz per ps^2 of
(h^2 - 2.5^2): 1 kHz at 4.4 ps. Taken: 4.0 ps (T/62 at 4 GHz, 50 steps a cycle up to 5 GHz).

## 5. Settle times by corner
The part held every corner to one set, each time measured at its worst corner. A 16 ns hold after
each kind of change (bands 22..28, 31, 32, 63, 64, then fine 0 -> 63 -> 62 -> 63 -> 0), at fine 0
and again at fine 63, at each corner (4 ps; `build/dev/tune_exp/settle.py`, not committed),
frequency in 1.2 ns windows every 0.25 ns against a line fitted over 10-14.8 ns. Time to within
3 kHz (ns; f0 / f63):

| change | typ | slow | fast | former rule |
|---|---|---|---|---|
| on 1 unit | 0.5-1.0 / 0.5-1.25 | 0.5 / 0.5 | 0.75-1.25 / 0.75-1.5 | 2.0 |
| on 3 | 1.75 / 1.25 | 0.5 / 0.5 | 2.25 / 2.75 | 2.55 |
| on 31 | 3.5 / 3.0 | 2.25 / 2.75 | 3.25 / 4.25 | 3.72 |
| off 1 (on 2) | 2.25 / 2.0 | 4.75 / 4.75 | 2.5 / 2.75 | 5.0 |
| off 3 | 2.25 / 3.75 | 5.75 / 5.5 | 3.25 / 3.75 | 5.85 |
| off 7 | 4.0 / 4.75 | 6.25 / 6.25 | 3.75 / 4.5 | 6.5 |
| off 31 | 5.25 / 5.75 | 7.5 / 7.5 | 5.25 / 5.5 | 7.64 |
| off 63 | 6.25 / 6.25 | 8.0 / 8.25 | 5.5 / 6.25 | 8.19 |
| start (1 kHz) | 4.75 / 5.0 | 4.75 / 4.75 | 5.75 / 6.25 | 6.0 |
| fine 0 -> 63, 63 -> 0 | 5.0, 4.5 | 3.25, 1.25 | 4.5, 4.5 | 5.0 |

Two readings exceed the former rule (fast on 31 at fine 63, slow off 63 at fine 63; doc/failures.md).
Taken: a set a corner, a + tau ln(n) above every reading by at least 0.25 ns (SETTLE_AT in
tb/dco_tune.py); any other condition takes the largest of each.

## 6. Band order and windows
The bands rise in code. Computed over bands 22..92 with the former rule: falling order +32 %, Gray
orders +1 to +2 %, the best order of each block of 8 -5 % (but neighbouring bands then lie farther
apart in time, so more drift between them). Kept. Windows: 1.05 ns in the bands and ends runs (4
cycles at 3.81 GHz; their bands read 3.87 GHz or more), 1.2 ns kept in locate (band 127 reads 3.76
GHz at slow). Runs sharing one transient: the ends' local steps folded into the bands runs save
about 30 ns at typ, but only where locate foretells the lowest and highest band in use, which it
missed at slow (28 foretold, 29 in use): not taken.

## 7. Result: 4 ps, settle by corner, 1.05 ns windows, without unwarping (typ)
`BENCH_JOBS=2 signoff sim build/dev/tune.toml blocks --corner typ --samples 0 -D parts=dco_tune`,
the working tree at 1f939a8, uncommitted: 10.56 CPU-minutes; cover_low 3.89258, cover_high 4.1105
GHz, overlap 3.3084 MHz, fine_step_min 81.781, max 123.92 kHz, fine_over_coarse 1.9316, ceff
41.444, desens 70.532; but 68 bands in use (23..90), not 69: band 91's fine-63 end lies 0.9 MHz
above 3.9 GHz at 2.5 ps and the 4 ps warp is -2.0 MHz there. Not taken as it stands: the
frequencies are unwarped (attempt 8).

## 8. Chosen form: attempt 7 with every frequency unwarped
Frequencies taken back through f = tan(pi f_sim h)/(pi h) (_unwarp) before any figure. The same
command, the working tree at 1f939a8, uncommitted, typ: 11.11 CPU-minutes (665.6 s user, 2.4 s
system; 349 s wall, 2 ngspice at once on a machine loaded by other work; attempt 7's same
simulated time took 10.56); bands measured 22..92 as in the reference.

| figure | reference (2.5 ps) | this | change | tolerance |
|---|---|---|---|---|
| cover_low_ghz | 3.89179 | 3.89291 | +1.12 MHz | 0.5 MHz |
| cover_high_ghz | 4.10953 | 4.11089 | +1.36 MHz | 0.5 MHz |
| band_overlap_min_mhz | 3.35093 | 3.3283 | -0.023 MHz | 0.1 MHz |
| fine_step_min_khz | 82.5592 | 82.446 | -0.11 kHz | 1 kHz |
| fine_step_max_khz | 124.29 | 123.65 | -0.64 kHz | 1 kHz |
| fine_over_coarse | 1.93137 | 1.9311 | -0.0003 | 0.01 |
| ceff_step_af | 41.645 | 41.511 | -0.3 % | 2 % |
| desens_factor | 70.1964 | 70.417 | +0.3 % | 2 % |
| bands in use | 69 (23..91) | 68 (24..91) | band 23 | the same |

The coverage ends move by the 2.5 ps runs' own warp (0.033 %, +1.3 MHz): the unwarped figures are
the step-free ones, so every cover margin to its limit reads 1.1 to 1.4 MHz nearer for cover_low
(8.2 -> 7.1 MHz) and farther for cover_high (9.5 -> 10.9 MHz). Band 23 leaves the bands in use for
the same reason: its fine-0 end read 4.09963 GHz at 2.5 ps (0.37 MHz inside 4.1 GHz) and reads
4.10101 GHz unwarped: the 2.5 ps runs counted it through their warp. No step can keep both ends of
the set: band 91's fine-63 end lies 0.88 MHz above 3.9 GHz at 2.5 ps, so a step whose warp is more
than 0.88 MHz larger (3.3 ps and up, not unwarped) loses band 91 instead (attempt 7).

Slow, the same command with `--corner slow`: 9.44 CPU-minutes (565.7 s user, 1.8 s system, 295 s
wall); bands measured 28..87 (the reference 27..86: the unwarped locate foretells the set one band
higher), in use 29..85 as in the reference.

| figure | reference (2.5 ps) | this | change |
|---|---|---|---|
| cover_low_ghz | 3.89251 | 3.8904 | -2.1 MHz (the set now ends at band 87, one band lower in frequency) |
| cover_high_ghz | 4.11077 | 4.1082 | -2.6 MHz (the set now starts at band 28, one band lower) |
| band_overlap_min_mhz | 1.45917 | 1.4588 | -0.4 kHz |
| fine_step_min_khz | 68.518 | 68.315 | -0.20 kHz |
| fine_step_max_khz | 102.624 | 102.59 | -0.03 kHz |
| fine_over_coarse | 1.23193 | 1.2308 | -0.0011 |
| ceff_step_af | 32.931 | 32.848 | -0.25 % |
| desens_factor | 81.630 | 81.831 | +0.25 % |
| bands in use | 57 (29..85) | 57 (29..85) | the same |

The coverage ends are the ends of the measured set's union, which reaches one band or two past the
bands in use; which band that is follows locate's foretelling, so they move by a coarse step
(2.6-3.9 MHz) when the foretold set moves by one band, on top of the 0.033 % of the unwarping.

## 9. Two measurement faults found at fast, fixed; fast
The first fast run of the chosen form read fine_step_max 300.6 kHz and fine_over_coarse 1.026:
band 14's fine-0 window ended on the next change's breakpoint (doc/failures.md). Fixed (repeated
samples dropped, windows stop two steps short of the next change), then `--corner fast`, the
working tree at 1f939a8, uncommitted: 12.38 CPU-minutes (741.2 s user, 3.1 s system, 439 s wall);
bands measured 13..96, in use 14..95 (82): cover_low 3.8917, cover_high 4.1081 GHz, overlap 3.6658
MHz, fine_step_min 76.176, max 124.06 kHz, fine_over_coarse 2.3305, ceff 42.956 aF, desens 74.553.
No fast reference was run (no time left), so these are not compared. The typ and slow runs above
came before these two fixes and were not run again.

## Where it stands
CPU-minutes of the part a corner: typ 10.56 and 11.11 (two runs of the same simulated time), slow
9.44, fast 12.38 (84 bands measured, the most of the three), against 22.0 and 18.33 before. Fast
misses 11. Left to try: a step of 4.25 to 4.4 ps (the fine step then reads up to 1 kHz lower; the
highest frequency any run reads is 4.22 GHz, band 0 at slow), and folding the local steps into the
bands runs where locate foretells the ends of the set.
