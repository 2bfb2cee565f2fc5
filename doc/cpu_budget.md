# CPU budget of the blocks bench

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

## The cuts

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

## Figures and CPU, before and after

CPU-minutes are each part's `[cpu]` line (user + system of the process and its ngspice runs).
Before: the clean-clone `.ci/run` at 3106e8c.  After: the command above at 3485aa1 (cuts 1 to 4),
then at f1e22aa (cut 5, the .noise decks' operating points; `-D parts=dco_tune,phase_noise`).

### fast (the most CPU)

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

### slow (each part's rows tightest)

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

## Where it stands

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

## Measured and not cut

- cfix_mod's K: its 30-40 ns reading is itself 2.9 % off the settled K (typ: -54.66 against about
  -53.1 MHz/V, from windows to 70 ns); a start that settles the gate bias at once would read the
  settled K in about 15 ns a run (about 1.3 CPU-minutes a corner less), but moves the figure by 3 %:
  not taken.  dco_temp's runs (24 ns of hold since 39ee4d3, for the same tail) would gain alike.
- The ISF run with 12 kicks at each node (a further 0.9 CPU-minutes a corner): 12 points for the 9
  terms of h_p's fit; not tried.
- dco_tune's measuring windows (1.05 ns): they hold the 3 whole cycles MIN_CYCLES asks down to the
  lowest band read (3.87 GHz); shorter ones read earlier in each settle.  Not cut.
