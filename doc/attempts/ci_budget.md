# CI budget (DR-32): attempts

Aim: the whole `.ci/run` at most 170 CPU-minutes on the slower machine of this kind, about 140 on
this one, with room for the parts still to come (range ends, a band-switch run, more stress
devices), and no coverage lost: a run is cut or shortened only where both forms, measured, give
the same figure.

Baseline: the clean-clone `.ci/run` at d5d24da, 169.9 CPU-minutes on this machine and 201.0 on the
other (blocks 73.6 / 86.5, loop 71.1 / 88.4, the rest 20.4 / 26.1), the same figures on both.

`build/dev/NAME.toml` below is a private configuration (tb/devconf.py, or written alike) with the
same bench as signoff/pll.toml and every leaf cell. Every run below was made on this machine
while other work shared its 8 cores (load 8 to 10), so one deck's CPU time moved by up to 30 %
between runs (the same open-loop preset deck: 0.83 and 1.13 CPU-minutes). Each cut is therefore also given as simulated time, which sets a deck's cost
(the tool notes of the project: the loop deck's cost grows with simulated time only).

## Where the CPU goes (typ, one run each)

- blocks, `signoff sim build/dev/NAME.toml blocks --corner typ` (a private copy of the blocks bench
  of signoff/pll.toml, every leaf cell, BENCH_JOBS=1) at 707e436: 27.07 CPU-minutes; dco_tune
  9.80, phase_noise 5.95, model_part 4.95, div_bench 4.78, dco_temp 0.68, detector 0.41,
  stress 0.35, bias_start 0.15, noise_budget 0.00.
- loop, full form (`make loop`: `signoff sim signoff/pll.toml loop --corner typ -D loopform=full`,
  BENCH_JOBS=2) at 0439414: 34.12; presets 3.43 (4 open-loop runs of 36.8 ns, 0.82 to 0.92
  each), tie run 3.40, transistor loop +20 ps 13.98, -20 ps 13.31.
- loop, two-run form at slow, -40 C, 1.14 V (`signoff sim signoff/pll.toml loop --corner slow
  --at temp=-40 --at vdd=1.14`, BENCH_JOBS=1) at 707e436: 23.69; presets 3.91 (5 runs), tie run
  2.84, settling run 3.61, transistor loop 13.33.
- pd_offset at typ, 30 samples: 3.51 CPU-minutes of ngspice (5.6 to 10.4 CPU-seconds a sample).

## 1. The loop at typ in the two-run form (commit 0439414)

What changed: form `ci` runs the specification's two-run form at typ as at slow and fast:
presets and the detector's tie on transistors, the behavioural settling run of both signs, then
the transistor loop from the 20 ps step of the sign the settling run finds worse; lock_typ,
lock_cycles, power, duty_cycle, step_match and code_match come from that run. `make loop` runs
the full form at typ (both signs on transistors, lock figure and plot), `make loop-corners` at
every corner.

| | full form (before) | two-run form (after) |
|---|---|---|
| Command and commit | `make loop` at 0439414 (BENCH_JOBS=2) | `signoff sim build/dev/NAME.toml loop --corner typ` at 59260af (private copy of the loop bench, BENCH_JOBS=1) |
| Presets (band, fine, residual, runs) | 55, 45, 0.406 unit, 4 | 55, 45, 0.406 unit, 4 |
| Settling run: lock +20 / -20 ps | - | 22 / 21: +20 ps worse |
| Transistor runs: lock (initial error) | +20 ps: 23 (+21.002 ps); -20 ps: 19 (-19.544 ps) | +20 ps: 23 (+21.002 ps) |
| lock_typ, lock_cycles | 23 | 23 |
| power_mw (the larger of the runs) | 7.4260 (+20 ps run 7.4245) | 7.4245 |
| duty_pct, final mean | 50.384 %, +0.123 ps | 50.384 %, +0.123 ps |
| step_error_pct, code_match | 4.1887 (the worse sign's), 1 | 4.1887, 1 |
| Tie (13-cycle sweep before, 9-cycle after: cut 2) | +0.286 +- 0.496 ps | +0.292 +- 0.496 ps |
| CPU-minutes | 34.12 | 26.43, on a more loaded machine: the same presets took 4.44 against 3.43 and the +20 ps transistor run 15.23 against 13.98 |

At the same load the two-run form costs presets 3.4 + tie run 2.6 + settling run about 3.3 +
one transistor run 14.0, about 23.3 CPU-minutes: 10.8 fewer than the full form. The settling
run found the right sign at typ (+20 ps: 23 cycles on transistors against 19); at slow it once
chose the sign one cycle better on transistors (the loop record, form full), so a row figure
of this form can lie a cycle or two under the full form's; `make loop-corners` gives both.

## 2. The tie sweep: 9 cycles in place of 13 (commit 59260af)

What changed: DIV - REF at the detector takes -8, -4, -2, -1, 0, 1, 2, 4, 8 ps (1 ps apart within
+-2 ps, where the loop deck's ties lie: -0.3 to +0.3 ps at the corners, +0.13 at slow and cold) in
place of -12, -8, -5, -3, -2, -1, 0, 1, 2, 3, 5, 8, 12 ps. A tie beyond +-8 ps, or a swapped
detector, still fails the sweep (tests/test_loop_measure.py, case of the loop deck's sweep).

Figure: tie +0.286 +- 0.496 ps (13 cycles) and +0.292 +- 0.496 ps (9 cycles) at typ, the same
flip between the same aimed errors (0 and +1 ps); the 0.006 ps is the measured errors' own
difference between two runs. Simulated time of the tie deck 127.7 ns to 95.7 ns (25 % less);
CPU 3.40 to 2.78 (runs of cut 1); at slow, -40 C and 1.14 V 2.84 to 1.86 CPU-minutes, the tie
+0.13 +- 0.52 and +0.28 +- 0.53 ps (the crossing's two runs, with two shunts: the crossings'
record). About 0.7 CPU-minutes a corner.

The planted detector fault's command, `python3 tb/behav_loop.py --tie-only` (the behavioural
loop's presets and this sweep), run by hand at a43eb8d: on a clean copy it passes (stand-in tie
+3.20 ps, asked 0; 0.58 CPU-minutes, about 0.7 before), and on a copy with
tests/faults/pll_top_detector_swapped.patch applied it still fails with "a swapped detector input
or polarity".

## 3. pd_offset: the second search bracketed by the first (commit a43eb8d)

What changed: the search from the first previous decision runs 8 bisection steps over -10..+10
ps, the one from the other previous decision 5 steps over +-1.25 ps about the first's flip (the
SR latch's hysteresis is +-0.09 ps), each to 0.078 ps as the 9 and 9 steps over -20..+20 ps
did; 13 one-edge trials a sample in place of 18. A bracket that holds no flip leaves the last
early or late skew unset, and the deck then prints no offset (the run fails).

Runs: the deck of d5d24da and the deck of a43eb8d, each on signoff's typ sample decks (seeds 1 to
30, the run.sp of `signoff sim build/dev/NAME.toml pd_offset --corner typ`, a configuration with
the pd_offset deck bench alone, with the deck's body swapped), one ngspice at a time by hand.

| | 9 + 9 steps over -20..+20 ps (before) | 8 over -10..+10, 5 over +-1.25 ps (after) |
|---|---|---|
| Mean, sigma of 30 samples | +0.4050, 0.6043 ps | +0.4052, 0.6084 ps |
| Mean - 3 sigma, mean + 3 sigma (the row: -5 to +5 ps) | -1.408, +2.218 ps | -1.420, +2.230 ps |
| Largest difference of one sample | | 0.044 ps (under the 0.078 ps step) |
| ngspice CPU-minutes, 30 samples | 3.51 | 2.35 |

About 1.2 CPU-minutes a corner (33 %).

## 4. div_bench: fmax runs over 2 DIV periods in place of 3 (commit 68812ef)

What changed: an fmax run checks 2 DIV periods (each 32 input periods, each tap4 period 4) after
the release in place of 3; its length falls from 160 to 128 input periods (20 %). Above its
limit the chain stops dividing altogether, so a run that divides 2 periods right divides the
third too in every run below.

| | NDIV 3 (before) | NDIV 2 (after) |
|---|---|---|
| typ: commands and commits | `signoff sim build/dev/NAME.toml blocks --corner typ -D parts=div_bench` (a configuration whose blocks bench runs the tb/ of d5d24da, taken by `git archive`) | `signoff sim build/dev/NAME.toml blocks --corner typ -D parts=div_bench` at 68812ef |
| typ: div_fmax_ghz, the search's runs | 7.14815; 6, 9, 7, 8, 7.333, 7.111, 7.222, 7.148, 7.185 GHz | 7.14815; the same runs, the same pass and fail |
| slow, -40 C, 1.14 V: the same commands with `--corner slow --at temp=-40 --at vdd=1.14` | 4.48148; 6, 4, 5, 4.333, 4.667, 4.444, 4.556, 4.481, 4.519 GHz | 4.48148 (at a43eb8d); the same runs, the same pass and fail |
| CPU of the part at slow and cold | 5.11 | 4.16 |
| CPU of the part at typ | 5.04 | 4.39 (with the power run at 1 DIV period, since undone) |

About 0.6 CPU-minutes a corner (9 fmax runs of about 20 CPU-seconds at typ, 20 % shorter).

Not kept: the power run over 1 DIV period in place of 3 (at 68812ef) moved div_power_mw from
0.30763 to 0.30651 mW (0.36 %) and clk_duty_pct from 50.3043 to 50.2978 %: not the same figure,
back to 3 in a43eb8d, for 0.2 CPU-minutes a corner.

## The divider decks' shunt (DR-27; commits 707e436, 7ac6739)

The runs of cuts 1 to 4 carry `.option rshunt=1e12` in the loop's and div_bench's decks (commit
707e436). div_bench at typ with and without it (the blocks run above at 707e436 and the d5d24da
bench): every figure the same to 5 digits (div_fmax_ghz 7.14815, div_restart_spread_ps 0.666413
against 0.666403, div_power_mw 0.307635 against 0.307634, clk_duty_pct 50.3043); CPU 4.78
against 5.04. The loop at typ, full form, at 0439414 with it: the same presets, lock 23 / 19,
power 7.426 mW, duty 50.384 % as the clean-clone run at a34056d without it (its README results
and lock plot), step_error_pct 4.1887 against 4.1801.

At slow and cold the divider chain's figures moved a little with it (the d5d24da bench against
a43eb8d, the runs of cut 4): buf_swing_v 1.27186 to 1.26746 V (the lowest sample of dco_buf's
out, -26.6 to -22.2 mV), buf_rise_ps 38.534 to 38.465, div_restart_spread_ps 0.9566 to 0.9573;
div_fmax_ghz 4.48148 in both. It is not a load: the edges deck by hand with 1e13 ohm reads the
same as with 1e12 (1.267455 against 1.267461 V), where a load would have moved a tenth as far,
and 1e14 reads the figures without a shunt; the shunt changes the operating point that the
floating TSPC nodes start from.

The fast corner's loop deck then failed its operating point with 1e12 (and 1e13) and hung in
ngspice's transient operating point, where it had converged without a shunt (design failures).
Each loop deck's first preset deck, 20 ps of transient by hand, converges with 1e11 ohm (10 pA a
volt) at typ, slow, fast and slow and cold, and commit 7ac6739 takes 1e11 in both benches. With
it the typ preset deck reads 3.993774 GHz at band 56, fine 16 (3.993775 with 1e12; 0.01 unit),
its first DIV edge 0.04 ps later and REF at the detector the same to 0.2 fs; div_bench's edges
deck at fast reads dco_buf's swing 1.408464 V against 1.408462 without a shunt.

## Measured and not cut

- The model part's cold-start sweep (73 targets 50 kHz apart across the worst pair's 3.55 MHz
  overlap at typ, then a 3 x 3 phase grid at the slowest): the slowest runs sit at two adjacent
  targets (92.10 and 88.20 us; the other 71 lie between 68.6 and 84.1 us), and the grid raised
  the figure to 92.55 us. The even targets alone (a 100 kHz sweep) give 92.10 us, the odd ones
  88.20: the figure depends on the 50 kHz step that DR-11 asks for. Each cold run takes about
  2.5 CPU-seconds; the model makes an event at every /4-tap edge (1 GHz) through the whole
  run (not profiled).
- The phase-noise end bands: they are the row's lowest and highest bands in use; about 0.5
  CPU-minutes each a corner (the part's docstring).
- The loop's presets: 4 runs at typ is the search's least (3 for the fit, 1 that measures the
  residual); slow and cold took 5 (its first code 0.84 unit off).
- The transistor loop (13 to 15 CPU-minutes a corner): 64 cycles at a 5 ps step are the
  specification's run and the tool notes' least steps a cycle.

## Estimate of the whole

| | CPU-minutes a corner | three corners |
|---|---|---|
| 1. loop at typ in the two-run form | 10.8 at typ | 10.8 |
| 2. tie sweep | 0.7 (typ's is in 1.) | 1.5 |
| 3. pd_offset | 1.2 | 3.5 |
| 4. div_bench fmax | 0.6 | 1.8 |
| Together | | 17.6 |

From 169.9: about 152 CPU-minutes on this machine, about 180 on the slower one (the ratio 201.0 /
169.9): the aim of 140 here (170 there) is not reached, and the parts to come add to it. What is
left: the three transistor loops (about 41 CPU-minutes), the
DCO tuning part (about 29), phase noise (about 17), the loop's presets, tie and settling runs
(about 29), the model's cold-start sweeps (about 15). Not measured here: a whole `.ci/run` with
these cuts.

## The model part in Verilator

The model part (tb/model_part.py) took 3.8 to 4.2 CPU-minutes a corner in Icarus (about 1.1
million REF cycles: the sweep and the grid, the ramp, the noise run). model/run_model.py now
builds model/pll_model.sv in Verilator (`--binary --timing -O2`, its C++ at -O2, never
-march=native; Verilator 5.046 is on this machine, and .ci/run installs Debian's when there is
none); the loop bench's short step (step_top_ctrl) and the logic bench stay in Icarus.
Three things the two simulators did differently were taken out of the model first (none changes
its equations):

1. `x <= #(d) y` (the detector's `early`, the coarse code's transport delay) suspends the process
   for d in Verilator instead of scheduling the update: each is now a process of its own that
   waits and assigns (both delays are less than a REF period, one change a period at most).
2. Verilator is 2-state: the codes read band 64 from t = 0 where Icarus reads X until the logic's
   reset, which moved the DCO's phase at the divider's restart by a fraction of a cycle. The
   band now takes effect at the first REF rise (the core's latch) in both.
3. REF now rises after the edge's decision, count and noise are computed, so a process woken by
   it reads them the same in both. Verilator also scans a wide vector from its leading zero
   bytes, so the parameter names are scanned from a string copy.

Measured on copies of the blocks folders of the clean-clone `.ci/run` at 3106e8c, the part run by
itself (BENCH_JOBS=2), Icarus (MODEL_SIM=icarus) against Verilator at the same commit: every figure
and every run of cold_start.csv the same at typ, slow and fast (the ramp's dump differs in the
fifth decimal of 647 of its printed errors, the two simulators' rounding of %.5f; the handovers
measured from it are the same); model_cpu_min 4.15 / 0.31 at typ, 2.73 / 0.28 at slow, 3.79 / 0.29
at fast (the compile included). Verilator 5.032 (Debian) gave the same cold start as 5.046 on the
trace of fast's slowest run. The loop bench's step (run_model.py --selftest) gives the same errors and
codes as before, and the logic bench (`python3 tb/rtl/run.py`, Icarus) passes: failures = 0, 362
passed.

## The bands runs at 4.8 ps (DR-38; not kept)

Tried at 12c31bf: dco_tune's two bands runs at a 4.8 ps step in place of 4.5 (6.25 % fewer
steps; 50.6 steps a cycle at 4.115 GHz, the highest frequency those runs read, above the tool
notes' 50). `BENCH_JOBS=2 signoff sim signoff/pll.toml blocks --corner typ --out
build/signoff/after_typ` stopped in both bands runs at a coarse code change ("Timestep too small",
timestep 6e-24 s: bands0 at 81.50 ns, bands63 at 68.15 ns), and at 7dd448b again with every
change moved a third and two thirds of a step later: the step is too long for a band change's
edge, not a rounding accident at one breakpoint. 16.65 CPU-minutes of that run went on the failed
tries. Back at 4.5 ps (c4e7a87); the retry with the changes moved is kept for a rounding accident
(doc/failures.md).

## The bands runs' windows at 0.8 ns (DR-38; not kept)

Tried at c4e7a87: dco_tune's bands windows 0.8 ns (2 whole cycles at 3.84 GHz) in place of 1.05 ns
(3), at 4.5 ps. `BENCH_JOBS=2 signoff sim signoff/pll.toml blocks --corner typ --out
build/signoff/after_typ` against the reference run at 41a7648 (`... blocks --corner typ`, the
same machine): bands runs 386.2 to 360.7 ns, time points 2 x 86,397 to 2 x 80,738 (dco_tune's
205,900 to 194,600, 5.5 % fewer), but the part's CPU read 30.10 CPU-minutes against 29.35 (the
machine's load: four benches at once). Figures: cover_low, cover_high, fine_step_min, bands in use,
range and band ends the same to every printed digit; coarse_step_max_mhz 2.40851 to 2.41284
(+4.3 kHz: the shorter window reads more of a band change's settling), so fine_over_coarse
2.41227 to 2.40794; band_overlap_min_mhz 3.88215 to 3.88317; fine_step_max_khz 152.478 to
152.494; ceff_step_af, desens_factor, fine_gain_khz within 0.016 %. A cut whose CPU was not seen
and that moves the largest coarse step by most of the 5 kHz a band's frequency needs: undone (the
bands windows as MEAS_TUNE again).
