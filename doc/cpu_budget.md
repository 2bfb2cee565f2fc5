# CPU budget

## blocks

The whole CI (`.ci/run`) is held to 170 CPU-minutes; this record holds the cuts of the `blocks`
bench's parts other than the model's (dco_tune, phase_noise with its group cfix_mod, div_bench), and
what each cut did to the figures it touches.  A cut is kept only where every figure reads the same
within the accuracy its part's docstring states; every row and figure is still printed at every
corner.

Before: the clean-clone run of `.ci/run` at 3106e8c (make check: `signoff run signoff/pll.toml`,
one ngspice a bench, BENCH_JOBS=1, three corners and the other benches at once on 8 cores), its
`[cpu] PART` lines and figures.  The core and the parts' code have not changed between 3106e8c and
the "before" column, except dco_temp (not cut here).

After: `BENCH_JOBS=1 signoff sim signoff/pll.toml blocks --corner CORNER --samples 0 -D
parts=dco_tune,div_bench,phase_noise`, one corner a run, two runs at once, on the
same 8 cores shared with other work (load 7 to 9).  A deck's CPU time moves by up to 30 % with the
machine's load (the CI budget's attempts), so each cut is also given in time steps, which set a
deck's cost.

Hand runs (named where used): the decks of a part, written by its own functions of the tree at
the commit named, run on the netlist and header of the clean-clone run at 3106e8c at one corner,
outside signoff: cfix_mod's K decks to 70 ns (windows 6 and 10 ns long every 2 ns), and one
frozen-phase .noise deck cut to three phases.

fast is the corner of the most CPU (the most bands in use); slow is where each of these parts'
rows is tightest (fine_over_coarse 1.205 against at least 1.2, pn_1mhz_dbc -115.3 against at most
-108, div_fmax_ghz 5.37 against at least 4.4).

### The cuts

1. dco_tune's own sweeps at a 4.5 ps step (4.0 before; commit 90d4668): 11 % fewer steps (fast:
   217,962 to 193,609).  Every window still holds at least 50 steps a cycle (the tool notes'
   least for frequency; the highest frequency any of its runs reads is 4.17 GHz, band 0 at fine
   63 at fast: 53.3 steps).
   The frequencies are unwarped as before; the fine steps keep a little more of the warp (0.1 to
   0.6 kHz lower, within the 1 kHz a local step needs).  H_TUNE stays 4 ps for band_switch,
   dco_temp, tb/core.py and tb/model_quick.py.
2. div_bench's fmax runs 96 input periods after the release in place of 128 (half a spare DIV
   period in place of 1.5; commit ff64039): 25 % fewer steps in each fmax run.  Every fmax run of
   the reference at typ, slow and fast (9, 8 and 8 runs) gives the same verdict when its waveform is
   cut at the new length (the reference's out.dat files, the verdict by `_divides`): the latest first
   DIV edge of a run that divides came 24.0 input periods after the release (typ 7.148 GHz; slow
   23.9, fast 20.2), and the run now allows 32.
3. phase_noise's ISF run with 16 kicks at each node in place of 20 (commit 3485aa1): 300 cycles in
   place of 368 (fast: 75,070 to 61,194 steps).  The kicks' phases are the bit-reversed 16, a
   uniform grid of a sixteenth of a cycle; the tool notes ask 20 to 50 kicks a run (32 here).
4. cfix_mod's four K transients at 4.5 ps over 33-37 ns (4 ps, 30-40 ns before; commit 3485aa1):
   8,234 steps each in place of 10,012.  The gate bias's start-up tail is still there at 35 ns (K_p
   at typ over 30-40 ns -54.66 MHz/V, 20-30 -55.50, 60-70 -53.55, tau about 23 ns: hand run at
   90d4668, the K_p decks of the mid band at 4 ps to 70 ns), so the window keeps its centre: over
   32-38 ns it read -54.66 as over 30-40.
5. phase_noise's .noise decks skip the direct Newton attempt of each operating point (`.option
   noopiter`, commit f1e22aa).  Each .noise solves its operating point afresh, two a frozen phase,
   120 a corner; the direct attempt failed on every one (each went on to gmin stepping).  Three
   phases of the fast mid band's deck (hand run at 3485aa1), with and without it: every device's
   density the same within 4e-10 of the total, 2.6 against 3.8 CPU-seconds.

### Figures and CPU, before and after

CPU-minutes are each part's `[cpu]` line (user + system of the process and its ngspice runs).
Before: the clean-clone `.ci/run` at 3106e8c.  After: the command above at 3485aa1 (cuts 1 to 4),
then at f1e22aa (cut 5, the .noise decks' operating points; `-D parts=dco_tune,phase_noise`).

#### fast (the most CPU)

| part | CPU before | CPU after | figure | before | after |
|---|---|---|---|---|---|
| dco_tune | 16.23 | 14.28 | cover_low_ghz, cover_high_ghz | 3.89275, 4.10672 | 3.89274, 4.10669 |
| | | | band_overlap_min_mhz | 2.43371 | 2.43053 |
| | | | fine_step_min_khz, fine_step_max_khz | 48.6201, 93.934 | 48.631, 93.7928 |
| | | | fine_over_coarse | 1.9559 | 1.95477 |
| | | | ceff_step_af, desens_factor | 35.5004, 88.8537 | 35.4447, 88.9931 |
| | | | fine_gain_khz; local steps (kHz) | 88.8172; 48.620, 91.446, 83.054, 82.087 | 88.6765; 48.631, 90.880, 82.746, 81.875 |
| | | | bands in use, band_top/bottom, range_top/bottom | 89 (26..114); the rest within 0.06 MHz | the same |
| div_bench | 3.34 | 2.99 | div_fmax_ghz | 9.77778 | 9.77778 |
| | | | the other 21 figures | | the same to every printed digit |
| phase_noise | 10.74 | 9.06 | pn_1mhz_dbc (lo, mid, hi band) | -119.821 (-120.350, -120.120, -119.821) | -119.892 (-120.413, -120.187, -119.892) |
| | | | pn_white_1mhz_dbc, pn_flicker_1mhz_dbc | -120.739, -127.021 | -120.807, -127.105 |
| | | | groups (pn_src_*) | | each within 0.23 dB (fine -137.821 to -138.048) |
| | | | pn_cfmod_kp_mhz_v, pn_cfmod_kn_mhz_v | -37.9894, -36.5449 | -37.9656, -36.5336 |
| | | | pn_src_cfix_mod_dbc | -130.986 | -130.991 |
| | | | pn_isf_t_dc, pn_isf_gap | 0.06815, 0.090 | 0.06748, 0.155 |
| | | | jitter_ps | 0.276619 | 0.276362 |
| phase_noise, cut 5 | 9.06 | 8.11 | every figure | at 3485aa1 | the same to every printed digit |

#### slow (each part's rows tightest)

| part | CPU before | CPU after | figure | before | after |
|---|---|---|---|---|---|
| dco_tune | 12.86 | 11.19 | cover_low_ghz, cover_high_ghz | 3.89271, 4.11078 | 3.8927, 4.11077 |
| | | | band_overlap_min_mhz | 1.33376 | 1.32736 |
| | | | fine_step_min_khz, fine_step_max_khz | 54.1488, 91.5873 | 53.7284, 91.101 |
| | | | fine_over_coarse (at least 1.2) | 1.20544 | 1.20321 |
| | | | ceff_step_af, desens_factor | 31.84, 83.0741 | 31.7752, 83.2431 |
| | | | fine_gain_khz; local steps (kHz) | 81.1992; 54.149, 91.587, 58.381, 69.757 | 81.0334; 53.728, 91.101, 57.908, 69.765 |
| | | | bands in use, band_top/bottom, range_top/bottom | 61 (7..67); the rest within 0.01 MHz | the same |
| div_bench | 3.12 | 2.67 | div_fmax_ghz | 5.37037 | 5.37037 |
| | | | the other 21 figures | | the same to every printed digit |
| phase_noise | 10.19 | 8.48 | pn_1mhz_dbc (lo, mid, hi band) | -115.268 (-115.777, -115.560, -115.268) | -115.417 (-115.922, -115.707, -115.417) |
| | | | pn_white_1mhz_dbc, pn_flicker_1mhz_dbc | -115.281, -140.574 | -115.431, -140.259 |
| | | | pn_fl_corner_hz (on the 57-point offset grid) | 40742.9 | 47625.1 (the next grid point) |
| | | | groups 15 dB or more below the total | tail -129.437, bias -150.254, fine -134.444 | -129.955, -151.127, -134.895 |
| | | | the other groups | | each within 0.21 dB |
| | | | pn_isf_t_dc | 0.00634 | 0.00569 |
| | | | pn_cfmod_kp_mhz_v, pn_cfmod_kn_mhz_v | -73.5233, -68.8665 | -73.4911, -68.8562 |
| | | | jitter_ps | 0.274537 | 0.27402 |
| phase_noise, cut 5 | 8.48 | 8.22 | every figure | at 3485aa1 | the same to every printed digit; the three .noise decks 18 to 20 wall-seconds each against 25 to 27 |

Time steps of the cut decks (fast): dco_tune 217,962 to 193,609 (bands runs 88,884 to 78,993
each); the ISF run 75,070 to 61,194; each K run 10,012 to 8,234; an fmax run 128 to 96 input
periods after the release.

What the figures' changes are against what the docstrings state:
- dco_tune needs about 5 kHz on a band's frequency against its neighbours and 1 kHz on a local
  step: overlaps moved by 6.4 kHz at most (the difference of two band ends), local steps by at most
  0.57 kHz, fine_gain_khz by 0.2 %.  Absolute frequencies (the unwarped band ends and range ends)
  moved by at most 14 ppm (60 kHz, range_top at fast), as the unwarped 4 and 2.5 ps runs differed
  by 12 ppm (dco_tune's docstring).  fine_over_coarse at slow moves
  from 1.20544 to 1.20321, 0.0032 above its limit of 1.2 (0.0054 before): the 4.5 ps step keeps a
  little more of the trapezoidal warp in the fine range, so the figure reads low, not high.
- phase_noise: L(1 MHz) moved 0.07 dB (fast) and 0.15 dB (slow), within the ISF method's own spread
  between two kick plans in one band (about 0.2 dB, its docstring); jitter by 0.1 and 0.2 %.  At
  slow the tail's Gamma_dc is 0.006 and moved by 0.0007, less than a mere shift of the kicks' phases
  moved it at typical (0.0016); the groups that hang on it (tail, bias mirror, fine), 15 to 35 dB
  below the total, moved 0.45 to 0.87 dB.  pn_isf_gap rose from 0.09 to 0.155 (16 phases a cycle;
  the fits accept up to 0.2).  cfix_mod's K moved by 0.06 % at most.
- div_bench: no figure moved.

### Where it stands

The blocks parts other than model_part, CPU-minutes a corner (the parts not cut taken at the
reference's figures):

| | dco_tune | div_bench | phase_noise | band_switch, detector, stress, dco_temp, bias_start | together |
|---|---|---|---|---|---|
| fast, before (3106e8c) | 16.23 | 3.34 | 10.74 | 2.65 | 32.96 |
| fast, after | 14.28 (15.24 in the repeat at f1e22aa) | 2.99 | 8.11 | 2.65 | 28.03 |
| slow, before (3106e8c) | 12.86 | 3.12 | 10.19 | 2.34 | 28.51 |
| slow, after | 11.19 (12.42 in the repeat at f1e22aa) | 2.67 | 8.22 | 2.34 | 24.42 |

The same code read 11.19 and 12.42 CPU-minutes for dco_tune at slow in two runs 25 minutes apart
(the machine's load): the time steps above are the firmer measure (11 % fewer in dco_tune, 18.5 %
in the ISF run, 18 % in each K run, 25 % in each fmax run).  The cuts took 4.9 CPU-minutes at fast
and 4.1 at slow, about 13 over the three corners: the aim of 24 a corner is not reached (about
28 at fast, 26 at typ by the same fractions, 24.4 at slow).  dco_temp's runs have grown since the
reference (24 ns of hold in place of 4 since 39ee4d3: about 2.6 times the steps, so some 1.2
CPU-minutes a corner more than its 0.5 to 0.8 above; not measured here).

### Measured and not cut

- cfix_mod's K: its 30-40 ns reading is itself 2.9 % off the settled K (typ: -54.66 against about
  -53.1 MHz/V, from windows to 70 ns); a start that settles the gate bias at once would read the
  settled K in about 15 ns a run (about 1.3 CPU-minutes a corner less), but moves the figure by 3 %:
  not taken.  dco_temp's runs (24 ns of hold since 39ee4d3, for the same tail) would gain alike.
- The ISF run with 12 kicks at each node (a further 0.9 CPU-minutes a corner): 12 points for the 9
  terms of h_p's fit; not tried.
- dco_tune's measuring windows (1.05 ns): they hold the 3 whole cycles MIN_CYCLES asks down to the
  lowest band read (3.87 GHz); shorter ones read earlier in each settle.  Not cut.

## loop

Share: the loop bench (tb/loop.py, form ci: the two-run form at every corner) at most 20
CPU-minutes a corner, 60 in all. Before: 79.1 in the clean-clone `bash .ci/run` at 3106e8c
(typ 25.7, slow 25.1, fast 28.3; the core has not changed since).

### What changed

Every cut stops a run by count once what it measures is in hand, and leaves every time point
before the stop as the whole run has it: a staged run is ngspice in pipe mode, paused by a count
of time points (`stop after N`) and resumed (tb/loop.py staged_timed). A pause by time (`stop
when time > t`) sets a breakpoint and moves the steps after it (a behavioural tie run read +3.2023
ps for +3.1971 unbroken), so it is not used. Checked on the behavioural decks: the tie run paused
five times gives the unbroken run's nine errors to the last bit, the preset run the same
frequency, t_next, drift and ref_buf delay, the closed run the same 40 cycles.

1. The transistor loop (one sign) and the settling run's two closed runs: from 40 cycles (the 40
   that step_match compares), then each cycle, the run stops at the first count n with n >= lock
   + 16 + 2, lock read on those n cycles; at most 64 (a lock after cycle 46 runs all 64). Lock,
   power, duty and the final mean are those of the n cycles (new figure closed_cycles = n).
   With no cycles beyond the 16 after lock, typ stops at 42 and reads lock 26 for 27 (cycle 26's
   +2.500 ps then lies within 2.5 ps of the mean of cycles 26 to 41): hence the 2 more
   (tests/cases/loop/tran_typ_3106e8c.csv).
2. The tie runs (the transistor deck's, and the settling run's two calibration runs and its
   check): the sweep stops once the decision has flipped from early to late and held late 2
   cycles; the tie is the whole sweep's (the errors around the flip are the same). A swapped
   detector (late, then early) never stops early and fails the whole sweep as before.
3. The open-loop preset runs: each stops once its two DIV rises after t_settle are in hand and
   it has passed, by 1 ns, the last REF rise that the whole run timed ref_buf's delay over; about
   35.2 ns in place of 36.8 at typ, 35.8 at slow and fast.
4. The presets' first fine code in a band (first_code): the chord's code (fine 16 to 48) half a
   unit up, rounded. The fine characteristic sags below its chord, so 4.0 GHz lies 0.68, 0.55
   and 1.15 units above the chord's code at typ, slow and fast (chord codes 36.78, 24.35, 35.05;
   codes kept 37, 25, 36); the rounded chord's code took 24 and 35 first at slow and fast, one
   run more each. Half a unit up tries 37, 25 and 36 first: the same presets, 6 runs at every
   corner in place of 6, 7, 7 (preset_runs is the only figure that moves). A core whose sag
   differs costs a run, never another code: the search still walks to a residual within 0.5.

The presets' band search, t_settle (20 ns: the DIV period ending near it reads 200 to 300 ppm off the
one measured at typ, the fixed capacitance's bias still settling; the one measured and the seven
after it lie within 0.1 MHz, about one unit), the sweep of the tie and the decks are unchanged.

### CPU-minutes, part by part

Before: the clean-clone run at 3106e8c. After: `signoff sim signoff/pll.toml loop --corner C`
with BENCH_JOBS=2 on this machine shared with three other benches: typ at 3705807 (cuts 1 to 3;
cut 4 leaves typ's runs as they are), fast at 8908cff (cuts 1 and 2, the tie run stopped 3 late
cycles after the flip; the preset runs whole, 7), slow at 41a358c (every cut). The same deck's
CPU moves with the load: fast's seven preset runs, the same decks as before, took 8.31
CPU-minutes against 6.89.

| Part | typ before | typ after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| Presets (runs) | 5.54 (6) | 5.19 (6) | 6.09 (7) | 5.10 (6) | 6.89 (7) | 8.31 (7, whole runs, loaded) |
| Tie run (cycles) | 2.28 (9) | 1.72 (6) | 2.22 (9) | 1.89 (7) | 2.70 (9) | 2.31 (8) |
| Settling run | 3.69 | 2.57 | 3.74 | 2.76 | 3.65 | 2.80 |
| Transistor loop (cycles) | 14.20 (64) | 9.96 (45) | 13.02 (64) | 8.31 (40) | 15.01 (64) | 9.60 (40) |
| Whole bench | 25.71 | 19.43 | 25.08 | 18.06 | 28.25 | 23.01 |

Simulated time, which sets a deck's cost: the transistor loop 534.6 to 384.6 ns at typ (45
cycles), 540.5 to 348.5 ns at slow and fast (40); the tie run 90.8 to about 68 ns at typ (6
cycles), 96.2 to about 82 ns at slow and fast (7); a preset run 36.8 to about 35.2 ns at typ and
35.8 at slow and fast, and 6 preset runs in place of 7 at slow and fast. The before figures
scaled by simulated time and run count (the settling run as measured, about 2.6): typ 19.8
(19.43 measured), slow 18.0 (18.06 measured), fast 20.3 (23.01 measured before cuts 3 and 4,
its presets loaded); about 58 CPU-minutes in all against 79.1. Within the 60
in all; fast stays about 0.3 over its 20 at that load.

### Figures, before and after

Before: the clean-clone run at 3106e8c. After: the runs above. Every figure of cycles 0 to 39
is the same (they are the same time points); what moves is what is read over the last 16 cycles.

| Figure | typ before | typ after | fast before | fast after | slow before | slow after |
|---|---|---|---|---|---|---|
| lock_cycles (lock_typ at typ) | 27 | 27 | 22 | 22 | 20 | 21 |
| closed_cycles | 64 | 45 | 64 | 40 | 64 | 40 |
| init_err_ps | +20.6093 | +20.6093 | +21.1286 | +21.1286 | -19.7213 | -19.7213 |
| step_error_pct, code_match | 5.51238, 1 | 5.51238, 1 | 2.54884, 1 | 2.54884, 1 | 3.90627, 1 | 3.90627, 1 |
| power_mw | 8.05034 | 8.04982 | 9.17128 | 9.17212 | 7.0795 | 7.07902 |
| duty_pct | 50.3997 | 50.3998 | 50.4829 | 50.4849 | 50.732 | 50.7322 |
| final_mean_ps | -0.0716 | -0.2420 | +0.1749 | -0.3493 | +0.4470 | +0.8754 |
| preset coarse, fine, residual, runs | 47, 37, 0.462385, 6 | the same | 66, 36, 0.24982, 7 | the same | 34, 25, 0.094293, 7 | the same, 6 runs |
| fine_gain_khz, coarse_step_mhz, ref_buf_delay_ps | 104.801, -2.7696, 160.706 | the same | 91.8588, -2.36192, 125.492 | the same | 81.341, -3.24514, 212.071 | the same |
| tie_ps, tie_step_ps, div_delay_ps | -0.169221, 1.06205, 931.329 | the same | 0.234196, 1.11873, 681.755 | the same | 0.374451, 1.13248, 1290.14 | the same |
| settle_lock_pos / neg, sign | 23 / 20, +1 | 24 / 20, +1 | 21 / 20, +1 | 21 / 19, +1 | 20 / 23, -1 | 20 / 22, -1 |
| settle_tie_ps | 0.491135 | 0.491135 | 0.371462 | 0.371462 | 1.85337 | 1.85337 |

Slow after: run at 41a358c; its figures are the ones computed beforehand from the clean-clone
run's waveforms (the first n cycles of its whole runs) with tb/loop.py's closed_figures.

What moves, and how far:
- lock_cycles at slow, 20 to 21: cycle 20's error, -1.976 ps, lies 2.42 ps from the mean of
  cycles 48 to 63 (+0.447 ps) but 2.85 ps from that of cycles 24 to 39 (+0.875 ps). Of the even
  run lengths from 36 to 64 cycles, 54, 62 and 64 read 20 and the others 21: the lock cycle is
  read to about one cycle where an error lies within the 16-cycle mean's wander (0.45 ps at
  slow) of the 2.5 ps window. Here it moves later; typ (27 of 40, the tightest) and fast read
  the same.
- final_mean_ps: the mean of a 16-cycle window of the bang-bang dither (1 to 2 ps pk-pk); it
  moves by up to 0.5 ps with the window. Power moves 0.01 %, duty 0.002 % (absolute).
- settle_lock: typ +20 ps 23 to 24, slow -20 ps 23 to 22, fast -20 ps 20 to 19; the sign each
  corner's settling run picks is the same at all three.

### Tried, not taken

- Presets placing the band from bands 56 and 48 at fine 32 (one run fewer at every corner, about
  0.9 CPU-minutes; coarse_step_mhz -2.7696 to -2.7785 at typ, -2.36192 to -2.3722 at fast), and
  the transistor deck's tie sweep cut to -4 ... +4 ps (7 cycles; tie +0.234 to +0.193 ps at
  fast): each moved the settling run's fitted stand-ins (beh_f0, beh_kc, beh_div_td by 0.09 ps,
  their calibrated tie -3.16 to -2.07 ps), and at fast its sign: both signs then locked at 20,
  the tie-break picked -20 ps, whose transistor run locks at 19 where +20 ps locks at 22
  (`signoff sim signoff/pll.toml loop --corner fast` at 1a3d396). lock_cycles would have read
  19 for 22, so both were undone (8908cff). At fast the settling run's two signs lie within a
  cycle (21 / 20), so its choice there turns on noise of this size.
- Closed runs stopped at lock + 16 with nothing more: typ reads 26 for 27 (above).

## The extracted core (DR-32)

Every bench on `signoff/pll.toml` and `signoff/dco_core.toml` now simulates the drawn core:
`make extract` (a counted step of `make check`) draws it, runs LVS and Magic's extraction with
capacitance only (`signoff extract`), merges parallel fingers and units (layout/merge_parallel.py)
and puts the schematic's device names on the merged instances (tb/extracted_names.py), which the
benches read (stress, phase_noise's groups, cfix_mod), joining a device's edge fingers to it with
their area sums kept (see the join below).

### Extracted device and node counts (printed by make extract)

| layout | Magic's netlist | merged (simulated) | wiring C | nodes |
|---|---|---|---|---|
| main's layout (at d099ef3) | 2650 instances: 1638 sg13_lv_nmos, 707 sg13_lv_pmos, 301 cap_cmim, 2 rppd, 2 rhigh | 412: 263 nmos, 128 pmos, 17 cap_cmim, 4 resistors; joined 328: 206, 101, 17, 4 | 1369 | 207 |
| re-centre trial 37253aa | 2628: 1624 nmos, 707 pmos, 293 cap_cmim, 2 rppd, 2 rhigh | 412: 263, 128, 17, 4; joined 328 | 1369 | 207 |

The schematic (build/netlist/dco_core.spice, its estimated wire loads removed) has 328
instances and 203 nodes. Of the 1369 wiring capacitors 970 join two signal nodes (607 of them
under 0.1 fF). merge_parallel keeps 412 instances, not 328, because fingers of one device with
other drain and source areas (edge fingers) stay apart; tb/extracted_names.py joins them (m
summed, ad, as, pd, ps the m-weighted means, so their sums are the extraction's), 328.

### CPU at typ, extracted against schematic

The runs below are of the 412-instance netlist (before the join). Extracted: a scratch copy of
the tree of b2a3928 with 37253aa's layout/dco_core.tcl and
xschem/dco_core.sch (its XCW* removed as in ed08454), `make extract`, then `BENCH_JOBS=3 signoff
sim signoff/pll.toml blocks --corner typ` and `... loop --corner typ`. Schematic: the tree of
3ec9f7d (main before this work: the schematic with its estimated wire loads, no layout key), run
afterwards on the same machine, blocks with BENCH_JOBS=2 beside loop with BENCH_JOBS=1. The
machine (8 cores) was shared with other runs (load 3 to 7); the `detector` part, which holds no
DCO, read 0.39 and 0.62 CPU-minutes in the two runs, so a part's ratio carries some of the load.

One deck under equal load: dco_tune's locate0.sp of the extracted run (4 segments, 26 ns, fixed
4.5 ps step), run twice at once by hand (`ngspice -b`, one thread each), once with the extracted
merged core and once with 37253aa's schematic (its wire loads in): 5794 time points each,
41.8 against 28.4 CPU-seconds, 1.47 times.

The join (at 66ae23f), the same deck, the
412- and the 328-instance netlists of the trial run at once: 5794 time points each, 36.9 against
28.8 CPU-seconds (22 % less; a first hand-made join read 41.8 against 31.8), the tank voltage the
same within 31 nV and every zero crossing within 1e-6 ps. Against the schematic the joined core
is then about 1.15 times a deck (1.47 x 28.8 / 36.9). On main's layout, the joined netlist read the bank's reach at
typ as before, 3.6703 to 3.9570 GHz at fine 32 (`signoff sim signoff/dco_core.toml core --corner
typ` at a1d7559, BENCH_JOBS=2: its locate run, 0.5 CPU-minutes; layout/README.md read the same on
the unjoined netlists).

| part (CPU-minutes) | schematic | extracted | ratio |
|---|---|---|---|
| blocks: dco_tune | 14.17 | 18.92 | 1.34 |
| band_switch | 0.88 | 1.28 | 1.45 |
| div_bench | 3.17 | 3.39 | 1.07 |
| detector | 0.39 | 0.62 | (no DCO) |
| stress | 0.50 | 1.07 | 2.1 |
| phase_noise | 8.90 | 15.88 | 1.78 |
| dco_temp | 1.95 | 3.15 | 1.62 |
| bias_start | 0.27 | 0.30 | 1.1 |
| model_part, noise_budget | 0.47, 0.00 | 0.26, 0.00 (failed: the trial's hole) | |
| blocks, whole | 30.70 | 44.87 (about 45.1 with model_part) | 1.47 |
| loop: presets (runs) | 6.59 (6) | 9.50 (6) | 1.44 |
| tie run | 1.90 | 3.36 | 1.77 |
| settling run (behavioural) | 2.76 | stopped: its first calibration tie run ended without the flip | |
| transistor loop, one sign | 11.46 (45 cycles) | not reached | (1.47 expected) |
| loop, whole | 22.71 | 13.97 until it stopped | |

The extracted runs show the trial bank's holes, as expected: band_overlap_min_mhz -5.53 (cover
4.0021 to 4.0212 GHz), fine_over_coarse 0.36, 77 bands in use (73 on the schematic); model_part
stops on the worst pair that does not overlap (-5534.8 kHz); the presets end at band 62 fine 24,
residual -2.445 units (bands 61 and 62 do not meet 4.0 GHz within one fine range), so the
settling run's calibration never sees its flip. Figures, not the CPU, are the layout's to mend
(the unit-cell redraw).

### Whole CI

The clean-clone run at 7e5ee8b: 170.0 of 200 CPU-minutes, blocks about 27 a corner, loop 18.8
at typ. Before the join, scaled by the ratios above (blocks 1.47; loop 1.43 from presets and tie
run as measured, the behavioural settling run unchanged, the transistor loop at the deck's 1.47),
with the new steps measured here (make extract 0.23 CPU-minutes; signoff/dco_core.toml's drc,
lvs, pex and faults 0.65): about 235 to 245 CPU-minutes, over the 200. With the join, at about
1.15 a transistor deck (one deck measured, not a whole bench):

| | at 7e5ee8b | extracted, 412 instances | extracted, joined (328) |
|---|---|---|---|
| blocks, three corners | about 81 | about 119 | about 93 |
| loop, three corners | about 58 | about 83 | about 65 |
| dco_core core bench, three corners | as then | about 1.47 times | about 1.15 times |
| new steps (extract, drawn checks, layout fault) | 0 | about 1 | about 1 |
| whole .ci/run | 170.0 | about 235 to 245 | about 190 to 195 |

So with the join the whole CI is expected just within 200 but not within the aim of 180; this
rests on one deck's ratio and on this trial's runs, so it must be measured again on a whole
extracted corner once the unit-cell layout lands (this trial's holes cut the loop short and changed the
number of preset runs and bands in use). To reach 180, trim by count, never coverage, where the
extracted core costs most:
1. phase_noise (15.9 a corner before the join, 1.78 times the schematic's): its .noise frozen
   phases (20 a band); the ISF run's kicks are at the tool notes' least (32 a run) already.
2. The 607 signal couplings under 0.1 fF of the extraction (not tried; each would need its own
   before/after figures).
3. dco_tune (18.9 a corner before the join): its sweeps run every band in use (77 at typ on the
   trial, 73 on the schematic); the re-centred unit-cell bank sets that count.
4. The transistor loop (about 13 a corner expected): it already stops by count at lock + 18.

## phase_noise on the extracted core (DR-32)

### Where its CPU goes

Run: `make extract`, then `BENCH_JOBS=2 signoff sim signoff/pll.toml blocks --corner typ --samples
0 -D parts=dco_tune,phase_noise` at 44e4775 on the schematic core (main's layout puts its bands at
3.68-3.97 GHz, so its dco_tune was not used; signoff refuses `layout = ""` in the core's
`[[cell]]` ("dco_core has no layout"), so the block was taken out of signoff/pll.toml
for these runs, not committed). Each ngspice's user + system CPU from `/usr/bin/time`:

| deck (typ, schematic) | CPU-s | share |
|---|---|---|
| ISF run (300 cycles, 16 + 16 kicks, 200 steps a cycle) | 300.0 | 49 % |
| free-running runs of the end bands (40 cycles each) | 51.2 | 8 % |
| .noise decks (3 bands x 20 phases, 6 decks) | 73.0 | 12 % |
| cfix_mod (tb/cfix_mod.py): four K transients, one .noise | 188.2 | 31 % |
| the part (`[cpu] phase_noise`) | 622 (10.36 CPU-min) | |

On the extracted core (main's layout, joined: 328 instances, 1423 wiring capacitors), hand runs
of the same decks with build/extracted_m/dco_core.spice in place of the schematic's dco_core: the
two .noise decks of band 104 (20 phases) 18.0 CPU-s against 17.9 on the schematic, run at once;
the 30-cycle free run of band 34 15.9 against 12.7 CPU-s, one after the other (1.25 times). So the
.noise decks cost the same on the extracted core; its extra cost is in the transients.

### The cut (counts only)

1. 10 frozen phases a cycle in place of 20 (N_PHASE).
2. The end bands' free runs 30 cycles in place of 40 (F_CYCLES stays 8).
Three bands, every corner, every row and figure as before. Tried and dropped: the ISF run's p
kicks every 6 cycles in place of 8 (268 cycles in place of 300; see the table).

N_PHASE alone, by hand: the two .noise decks of the typ run's band 104 run again with every
phase's densities kept, and L(f) read by the part's own phase_noise_curve from all 20 phases and
from every second one (the 10 that N_PHASE = 10 freezes, and the other 10): L(1 MHz) -118.014
(the run's figure to 0.0005 dB), -118.034 and -117.993; the pair group -124.51, -124.61 and
-124.41, buf within 0.09 dB, the other groups above -140 dBc/Hz within 0.02 dB; jitter_ps 0.305764, 0.305752, 0.305775. Five phases (every
fourth) read L(1 MHz) 0.06 to 0.43 dB high: not taken. The same on the extracted core's decks: -118.091 against -118.112
and -118.070.

### Figures and CPU, before and after

Before: typ, the signoff run above (44e4775); slow, a hand run of the part's run() at 44e4775 on
the slow corner's bands.csv, header and netlist from `BENCH_JOBS=1 signoff sim signoff/pll.toml
blocks --corner slow --samples 0 -D parts=dco_tune` (fine_gain_khz 45.8108), one ngspice at a
time. Tried: hand runs of run() with the two counts and the p kicks every 6 cycles, on the same
bands.csv, header and netlist (typ: fine_gain_khz 57.4164), one ngspice at a time (BENCH_JOBS=1, as make check). After:
the same hand run at typ at 27b43e2 (the two counts kept), BENCH_JOBS=2; slow after not run.
Schematic core. The hand runs: a script calling tb/phase_noise.py's run() with the corner's
values (not committed).

"Tried" is the run with all three counts (p kicks every 6 cycles too); its ISF moved Gamma_p's
rms up at both corners (+1.7 % at typ, +3.5 % at slow), L(1 MHz) +0.15 and +0.26 dB, beyond the
method's spread of about 0.2 dB: that count was dropped. The end bands moved as the middle band
within 0.02 dB at both corners (typ lo, mid, hi +0.177, +0.158, +0.145; slow +0.239, +0.247,
+0.261), so the 30-cycle free runs' own share is within 0.02 dB; pn_free_amp_drift_pct rose from
0.008 to 0.046 % (typ) and from 0.020 to 0.128 % (slow).

| figure | typ before | typ tried | typ after (kept) | slow before | slow tried |
|---|---|---|---|---|---|
| pn_1mhz_dbc (lo, mid, hi) | -118.014 (-118.482, -118.274, -118.014) | -117.869 (-118.305, -118.116, -117.869) | -118.034 (-118.470, -118.280, -118.034) | -115.066 (-115.661, -115.393, -115.066) | -114.805 (-115.422, -115.146, -114.805) |
| pn_white_1mhz_dbc, pn_flicker_1mhz_dbc | -118.238, -130.993 | -118.084, -131.045 | -118.257, -131.036 | -115.096, -136.752 | -114.851, -134.555 |
| groups: pair, coil, cfix, tail, coarse | -124.509, -123.130, -127.704, -126.964, -130.653 | -124.283, -122.952, -127.564, -126.876, -130.490 | -124.607, -123.130, -127.703, -126.955, -130.654 | -121.125, -120.275, -123.385, -127.924, -127.139 | -120.754, -119.932, -123.093, -127.942, -126.820 |
| pn_isf_p_rms, pn_isf_t_dc | 0.35767, 0.03697 | 0.36362, 0.03701 | 0.35767, 0.03697 | 0.37103, 0.00329 | 0.38386, 0.00341 |
| jitter_ps | 0.305764 | 0.305857 | 0.305752 | 0.337819 | 0.338075 |
| pn_cpu_min (ngspice) | 10.21 (BENCH_JOBS=2) | 8.70 | 8.13 (BENCH_JOBS=2) | 8.59 | 7.36 |

Per deck, tried against before (CPU-s, one ngspice at a time): typ ISF 300.0 to 265.4, free runs
51.2 to 36.5, .noise 73.0 to 27.7 (3 decks of 10 phases against 6 of 10: a deck's loading paid
once a band); slow ISF 264.2 to 234.5, .noise 57.0 to 23.1. The saving kept (phases and free
runs) is about 1.2 CPU-minutes a corner (typ after: .noise 73.0 to 24.8
CPU-s, free runs 51.2 to 30.1; the ISF run, unchanged, read 300.0 and 271.7 with the load) at typ and slow on the schematic (about the same
on the extracted core, whose .noise decks cost as the schematic's and whose free runs 1.25 times):
short of the 5 asked.

### Left

- The ISF run (5.0 CPU-minutes at typ, half the part) is at the tool notes' least steps a cycle
  (200) and near its least kicks (32 of 20 to 50); its spacing was tried above and dropped. 12
  kicks a node (24 a run, 208 cycles with the present spacing) is not tried.
- cfix_mod (tb/cfix_mod.py, 3.1 CPU-minutes, 31 %; not this task's file): a start that settles
  the gate bias at once would shorten its four K runs ("Measured and not cut" above).
- The whole extracted corner is still to be measured once the layout's bands are re-centred.

## The whole CI on the extracted core (DR-32)

`HOME= CI=true bash .ci/run` on a clean clone of 1c2709c (8 cores, with four helpers' runs beside
it): make check 200.3 CPU-minutes, over the 200 by 0.3, and its signoff step failed (exit 1) on the
fault dco_coarse_bit5_half, whose clean copy could not run (below). Bench by bench (cpu_report):

| bench | typ | slow | fast |
|---|---|---|---|
| blocks | 34.8 | 31.6 | 54.6 |
| loop | 18.6 | 20.0 | 22.2 |

The rest of signoff's step (pd_offset, logic, faults, spec) 13.5; signoff_dco_core 4.4; tests,
netlist, extract 0.6. In blocks at fast, dco_tune took 34.62 CPU-minutes against 13.82 (slow) and
16.59 (typ): its bands ran twice (`bands measured 26..127 (extended by [26, 27])`).

Cuts (1 at 70a1d51, 2 at the commit that adds this section):
1. dco_tune predicts the bands to measure from locate's own half fine range (band 0's fine 32 to 63,
   band 127's fine 0 to 32, the larger, 20 % more: `_predict`), where it took 1.4 coarse steps:
   at fast the fine range spans 3.5 coarse steps, so the first bands run fell short and all ran
   again. From that run's locate.csv and range ends, `_predict` gives 26..127 at fast (the wider
   run's set, at once), 8..109 at typ (9..108 before) and 0..75 at slow (the same): about 14
   CPU-minutes less at fast, about 0.6 more at typ.
2. The planted fault dco_coarse_bit5_half (coarse bit 5's capacitors at half their multiplier in
   the schematic) ran `tb/model_quick.py --schematic`, the core's schematic without its wiring:
   since the wire-load estimates left the schematic, its band 0 reads about 5.4 GHz, so the clean
   copy stopped (46 steps a cycle at 4 ps, fewer than the 50 checked) and no bank of it reaches
   3.9 to 4.1 GHz. With the core drawn, a schematic that no longer matches it is what LVS stops:
   the fault moved to signoff/dco_core.toml, fails = "lvs" (`signoff run signoff/dco_core.toml
   --only faults` on that clone: both faults caught, 16 s). model_quick stays a designer's check
   of the extracted bank (3.1 to 3.6 CPU-minutes a run, two runs less in CI).
Measured after both: 182.9 CPU-minutes of make check on a clean clone of ad7c7ae (blocks 35.4, 31.8, 36.4 and loop 19.2, 20.6, 22.8 at typ, slow, fast; dco_tune at fast 18.29, its bands 26..127 at once).

## The divider's reset-state select, the logic's REF branch, the register defaults (DR-25, DR-28, DR-29, DR-38)

What changed: div32's stages 0 to 2 take a reset-state select (53b4bec: div2_tspc_rs, 19 devices,
on stage 0; div2_tspc_rsh, 23 devices, on stages 1 and 2; 26 devices more in the divider, against
14 to 25 more in each of five stages in the first attempt); pll_top gives the logic its own copy of
ref_buf with a 40 fF estimated load and wires div_sel through bridges (b99d184); the loop bench runs
the logic on its register defaults (b1cd075). div_bench restarts twice more (indices 0 and 7) in
its restart run. "Before" is 41a7648 (the tree before this work), "after" 3a6339c.

Runs (one corner each, this machine shared with other runs; BENCH_JOBS as given):
- before: `BENCH_JOBS=1 signoff sim signoff/pll.toml blocks --corner typ -D parts=div_bench` and
  `BENCH_JOBS=2 signoff sim signoff/pll.toml loop --corner typ` on a copy of 41a7648 (git archive)
  after its `make extract`;
- after: the same two commands, and `BENCH_JOBS=1 signoff sim signoff/pll.toml loop --corner
  slow`, at 3a6339c.
A bench's CPU moved by up to 60 % with the machine's load in these runs (the presets' open-loop
decks: 1.9 CPU-minutes a run before, 2.3 to 2.6 after, on the same 7,200 time points), so each
deck's cost is also given from a hand pair run at once under one load.

### CPU-minutes

| bench, typ | before (41a7648) | after (3a6339c) | time points |
|---|---|---|---|
| div_bench | 5.30 | 7.68 | 82,408 before, 89,888 after (the restart run 17,049 to 24,465; every other run the same count) |
| loop: presets (runs) | 7.63 (4) | 12.11 (5) | 7,200 a run, both |
| loop: tie run | 3.82 | 4.73 | 14,766 and 14,765 |
| loop: settling run (behavioural) | 4.13 | 3.89 | |
| loop: transistor loop (cycles) | 21.01 (40) | 19.71 (40) | |
| loop, whole | 36.59 | 40.45 | |
| loop at slow, whole (after only) | | 39.04 (presets 12.18, 6 runs; tie 3.38; settling 3.63; transistor loop 19.85, 47 cycles) | |

One deck under one load: the typ run's open-loop deck at coarse 56, fine 16 (35.1 ns, KLU, one
thread), run by hand (`ngspice -b`) from each run's folder with a plain `tran`: before and after at
once, 110.9 against 120.9 CPU-seconds (7,196 and 7,158 time points): 9 % more a transistor loop
deck. Then the after deck against the same deck with the logic's REF branch taken out (refl tied
to ref), at once: 124.3 against 123.2 CPU-seconds. So the select costs about 8 % of a loop deck
and the REF branch about 1 %: on the loop's 18 to 20 CPU-minutes a corner (the clean-clone run
at ad7c7ae) about 1.5 to 2 a corner, 5 to 6 in all; the first attempt's select cost about 8 a
loop deck a corner. div_bench: 9 % more time points (the two restarts) at about the same 9 % a
point: about 0.5 CPU-minutes a corner on its 3 (ad7c7ae), 1.5 in all. The whole CI: about 7
CPU-minutes more, on 182.9 at ad7c7ae about 190 (not measured: no whole CI was run).
tb/div_landing.py (all eight indices, -D parts=div_landing) is outside CI: 1.6 to 2.0 CPU-minutes a
corner (typ 1.95, slow 1.79, fast 1.97).

### Figures

| figure | typ before (41a7648) | typ after (3a6339c) | slow after (3a6339c) |
|---|---|---|---|
| gains (beta_acq, alpha_acq, beta_trk, alpha_trk, gear_rev) | 3, 22, 1, 7, 8 (gains_for 127 kHz) | 3, 24, 1, 8, 8 (register defaults) | 3, 24, 1, 8, 8 (register defaults) |
| lock_cycles (sign; closed_cycles) | 21 (-1; 40) | 20 (-1; 40) | 29 (+1; 47) |
| settle_lock_pos / neg | 18 / 20 | 18 / 21 | 28 / 25 |
| step_error_pct, code_match | 2.4602, 1 | 2.92439, 1 | 1.12879, 1 |
| tie_ps (tie_step_ps) | +0.240993 (0.993) | +0.485866 (1.002) | -0.0388934 (1.055) |
| preset_residual_units (coarse, fine, runs) | 0.299774 (54, 37, 4) | 0.295351 (54, 37, 5) | 0.2089 (33, 44, 6) |
| fine_gain_khz, coarse_step_mhz | 127.059, -2.16281 | 127.223, -2.16211 | 84.3771, -2.68434 |
| ref_buf_delay_ps (source to the detector's REF) | 160.162 | 161.13 | 213.118 |
| ref_logic_delay_ps, ref_logic_fall_delay_ps (source to the logic's pin) | | 160.417, 165.815 | 212.771, 219.531 |
| power_mw, duty_pct | 8.08068, 50.4006 | 8.18765, 50.6568 | 7.15352, 51.1391 |
| div_restart_delay_cycles, div_restart_spread_ps | 15.2379, 0.656703 | 15.223, 0.633144 | |
| div_restart_delay_cycles_n0, _n7 | | 12.2216, 19.2221 | |
| div_fmax_ghz, tap4_lead_ps | 7.14815, 498.535 | 7.40741, 500.328 | |

The detector's tie moved +0.24 ps at typ, within the tie sweep's 1 ps step (it reads the flip
between two cycles 1 ps apart): the detector's REF load is unchanged (its 5 fF wire), and ref_in
carries one more ref_buf input (ref_buf's delay +1.0 ps at typ), so pd_offset's deck
(tb/pd_offset.sp, whose REF load is the detector's) is unchanged and was not run. The preset's
first code moved from 37 to 38 (one more run at typ): the chord's code for 4.0 GHz moved from
36.96 to 37.07 (band 56's two runs), across first_code's rounding; the code kept is the same, at
the same frequency (4.000038 GHz). power_mw rose 0.11 mW, the logic's ref_buf into its 40 fF. At slow on
the register defaults (84.4 kHz a unit against the 115 kHz they assume) the loop locks in 29
cycles (the review's cycle model: 33 at 70 kHz). div_fmax_ghz rose 0.26 GHz at typ (7 steps of the
trisection); not looked into.

The landing, every index (`signoff sim signoff/pll.toml blocks --corner C -D parts=div_landing`,
3a6339c's tree): the first DIV edge lands n - 3 cycles from index 3's within 0.003 cycle (typ,
fast) and 0.008 (slow); tap4's lead on DIV spreads 0.33 ps (typ; 500.6 to 500.9
ps), 0.56 (slow), 0.13 (fast) over the indices; held levels y 0.37, 0.36, 0.46 V and x 0.22, 0.21,
0.27 V (typ, slow, fast); the select's own devices at most 1.39, 1.32 and 1.46 V drain-source
or gate. div2_tspc's own devices in these stages read 1.53, 1.44 and 1.67 V, and those of
div_bench's unchanged dummy div2_tspc at 4 GHz 1.47, 1.45 and 1.55 V: the TSPC's dynamic nodes dip about 0.3 to 0.4 V below vss at clock edges
(clock coupling), so the stage itself passes the kit's 1.5 V by a few ps at fast, with or without
the select (open).

## Cuts at 41a7648 (DR-38)

Before: `BENCH_JOBS=2 signoff sim signoff/pll.toml blocks --corner typ` at 41a7648, 62.48
CPU-minutes on this machine (shared with three other benches; the clean clone at ad7c7ae read
35.4). After: `BENCH_JOBS=2 signoff sim signoff/pll.toml blocks --corner typ --out
build/signoff/after_typ` at c4e7a87 (phase_noise, cfix_mod and stress as committed; its dco_tune
carried the bands windows at 0.8 ns since undone, doc/attempts/ci_budget.md), 60.64. Parts not
changed ran slower in the after run (band_switch 1.84 to 2.21, div_bench 5.97 to 7.45).

Kept (commits 12c31bf, 7dd448b):
1. The ISF run with 12 kicks at each node in place of 16 (24 a run, in the tool notes' 20 to 50):
   232 cycles in place of 300.
2. cfix_mod's K from three runs, (+,+), (-,-), (+,-) at (p, n), in place of four; the nodes'
   cross term moves each K by about 0.02 %.
3. stress reads its peaks from phase_noise's free runs of the same bands (their deck, step and
   length, the last 2 ns); phase_noise reads those runs from stress's file in place of running them
   again (a hand run at typ: the free run read from the file and the one run again the same to the
   last bit).

| figure (typ) | before | after |
|---|---|---|
| phase_noise CPU-minutes (pn_cpu_min) | 18.66 (18.53) | 13.39 (13.25) |
| stress CPU-minutes | 1.41 | 1.18 |
| pn_1mhz_dbc (lo, mid, hi) | -117.158 (-117.158, -117.830, -118.528) | -117.152 (-117.152, -117.824, -118.523) |
| pn_white_1mhz_dbc, pn_flicker_1mhz_dbc | -117.268, -133.191 | -117.266, -133.016 |
| pn_isf_p_rms, pn_isf_t_dc | 0.358238, 0.0173239 | 0.357837, 0.0167549 |
| pn_cfmod_kp_mhz_v, pn_cfmod_kn_mhz_v, pn_src_cfix_mod_dbc | -16.9387, -16.6059, -136.102 | -16.9430, -16.6048, -136.102 |
| jitter_ps | 0.326285 | 0.326258 |
| stress: vpk_cfix_g_v, vmin_cfix_gs_v (window 0.5 ns earlier) | 1.24752, 0.632734 | 1.24851, 0.631583 |
| stress: the other peaks, bank_margin_v | | within 0.03 %; 0.288317 to 0.28832 |

L(1 MHz) moved 0.006 dB (the ISF method's spread is about 0.2 dB), jitter 0.008 %; the tail's
Gamma_dc 3 % (the flicker part, 16 dB under the total, 0.18 dB). cold_start_us read 87.98 against
85.98 and jitter_model_ps 0.6496 against 0.6520 in that run, whose band table came from the
undone 0.8 ns windows: not a figure of these cuts, not compared.

About 5.5 CPU-minutes a corner on this machine, some 3 on the clean-clone machine (the ratio
35.4 / 62.5): about 9 over three corners, estimated from typ alone. Not run: fast (no time left),
slow.

## The whole CI after the crossing bench and the 0.3u ties (over the budget)

`HOME= CI=true bash .ci/run` on a clean clone of 3381bdf (8 cores, 49 minutes): 6 passed, 0 failed,
**228.2 CPU-minutes** of make check, 28.2 over the 200 (signoff/pending, row ci-cpu).

| step or bench | typ | slow | fast | in all |
|---|---|---|---|---|
| blocks (dco_tune, band_switch, div_bench, detector, stress, phase_noise, dco_temp, bias_start, model_part) | 37.8 (20.3, 1.2, 4.8, 0.4, 0.6, 7.5, 2.3, 0.2, 0.4) | 40.5 (23.3, 1.2, 4.5, 0.5, 0.6, 7.5, 2.4, 0.2, 0.4) | 37.3 (19.5, 1.2, 5.4, 0.5, 0.6, 7.2, 2.3, 0.3, 0.5) | 115.6 |
| loop (presets, tie run, settling run, transistor loop) | 25.9 (6.8, 3.0, 2.8, 13.4) | 29.3 (9.3, 2.1, 2.9, 15.1) | 30.1 (10.9, 2.9, 2.7, 13.6) | 85.3 |
| pll's command benches in all (blocks, loop, logic twice, xing) | | | | 200.9 |
| signoff run signoff/pll.toml, whole (pd_offset and faults included) | | | | 219.8 |
| signoff run signoff/dco_core.toml | | | | 7.7 |
| extract, tests, netlist, tools | | | | 0.6 |

A second clean-clone run at 6c8b036 (docs and comments only since 3381bdf) took **236.0**
CPU-minutes: blocks 39.2, 41.5, 39.3 and loop 26.8, 30.3, 31.6 at typ, slow, fast. Two more
clean-clone runs, of 1e658ac (docs only since 6c8b036) and of a975c05 (README only since), took
**214.0** (blocks 35.8, 38.2, 35.4; loop 24.6, 27.9, 28.0) and **202.1** (blocks 34.0, 36.2, 33.2;
loop 23.0, 26.2, 26.6) CPU-minutes. The same benches on the same circuits thus read 202.1 to 236.0,
a spread of 17 %, whose cause was not measured; the two lower runs had no other work on the
machine beside them. A fifth, of 043eae6 (docs and pending only since a975c05), took **188.4**
(blocks 31.6, 33.5, 31.1; loop 21.5, 24.3, 24.7), within the 200 by 11.6, with nothing else
running: five runs of the same benches on the same circuits, 188.4 to 236.0, one within the
budget.

What this work added: bench xing, 3 runs of about 0.4 to 0.6 CPU-minutes; dco_tune's off settle
times at slow 1.5 times and at typ 1.17 times (the 0.3u ties settle slower): dco_tune at slow read
21.9 CPU-minutes with them and 18.3 without, at typ 19.5 and 19.8 (`signoff sim signoff/pll.toml
blocks --corner typ,slow,fast -D parts=dco_tune,band_switch,stress`, BENCH_JOBS=2, two runs under
a like load on the tree of 930e6b9, the run without them also with CF 2.44u). The rest stood
before this work, as far as these figures show: the loop's 85.3 CPU-minutes against 62.6 at
ad7c7ae, before the divider's reset-state select and the self-calibrating logic landed, and the
logic bench's two runs; the CI of 50d62e1 that landed was not measured for CPU.

## The fine sweep (dco_tune) and the clean-clone run of c3a7838

dco_tune's sweep of the highest band in use (64 codes, 1.0 ns settle and a 1.05 ns window each,
10 ns more before the first: about 33,000 steps at 4.5 ps) took 4.2 minutes of wall time at typ
in the clean-clone `HOME= CI=true bash .ci/run` of c3a7838 (one ngspice a bench, the machine
full), about 4.2 CPU-minutes of each corner's blocks.

That run took **311.7** CPU-minutes of make check: blocks 52.7, 55.0, 51.2 and loop 37.4, 42.2,
41.5 at typ, slow, fast, against 31.2, 33.1, 31.0 and 20.5, 24.2, 24.1 in the clean-clone run of
833dbf3 (185.6 in all). Between the two, the loop bench's decks changed only by the fine units'
widths; a DCO deck of dco_tune's (fine 0 and 63 of band 74 at slow, four segments) took 36.8
CPU-seconds on the new netlist and 35.0 on the old, both run at once on an otherwise idle machine.
So the circuit accounts for about 5 % of the loop's 1.7 to 1.8 times; the rest was not measured
(the machine's state on that day is the likely cause, not shown). Less the sweep's 4.2, blocks
read about 48.5, 50.8, 47.0: 1.5 to 1.55 times the run of 833dbf3.
