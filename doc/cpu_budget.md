# CPU budget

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
