# phase_noise: DCO phase noise at 1 MHz, at most -108 dBc/Hz (worst corner): attempts

The row is measured by the blocks part `phase_noise` (tb/phase_noise.py: ISF from 40 charge kicks
in one transient, each device's noise by .noise at 20 frozen phases of the cycle) in the band
nearest 4.0 GHz at fine code 32.

## 1. Golden-ratio kick phases (missed at fast)
`BENCH_JOBS=2 signoff sim build/dev/pn.toml blocks --corner C -D parts=dco_tune,phase_noise
--samples 0`, one corner at a time, working tree at 9faa1cd, uncommitted:

| corner | band | L(1 MHz) | bias mirror | white part | tail Gamma_dc | CPU of the part |
|---|---|---|---|---|---|---|
| typ | 56 | -111.06 | -112.25 | -117.67 | 0.061 | 5.10 min |
| slow | 56 | -113.33 | -118.18 | -115.10 | 0.030 | 4.71 min |
| fast | 51 | -101.66 | -101.85 | -118.54 | 0.198 | 4.85 min |

Fast missed by 6.3 dB.  Its tail kicks had landed in eight clusters of phase (doc/failures.md,
"the tail kicks fell into eight clusters"), so the fit's Gamma_dc was more than twice what a held
50 uA step into the tail implies; the bias mirror's baseband noise, weighted by Gamma_dc squared,
carried the miss.

## 2. Bit-reversed kick phases, conditioned fits (met)
The kick plan and fits as in doc/failures.md; the .noise stage unchanged.  Development runs of
the part alone (tb/phase_noise.py's run() on each corner's header, netlist and dco_tune bands.csv
from the runs of attempt 1, the working tree at f848564, uncommitted):

| corner | band | L(1 MHz) | bias mirror | white part | tail Gamma_dc | CPU of the part |
|---|---|---|---|---|---|---|
| typ | 56 | -111.09 | -112.18 | -117.99 | 0.062 | 4.42 min |
| slow | 56 | -113.41 | -118.39 | -115.12 | 0.029 | 4.34 min |
| fast | 51 | -109.00 | -109.46 | -119.79 | 0.082 | 4.37 min |

The fast corner's tail pushing from Gamma_dc, 14.5 MHz/mA, is within 8 % of a held 50 uA step's
15.8 MHz/mA (typical: 11.9 against 13.3).  Worst corner fast, 1.0 dB inside the row.

Fast again as a whole bench run with this part (`BENCH_JOBS=2 signoff sim build/dev/pn.toml
blocks --corner fast -D parts=dco_tune,phase_noise --samples 0`, working tree at f848564,
uncommitted; dco_tune had changed meanwhile and chose band 53): -109.06 dBc/Hz at 1 MHz (bias
mirror -109.51, white part -119.99, tail Gamma_dc 0.082), jitter 0.307 ps; the part 4.62
CPU-minutes, the bench 18.7 with dco_tune.

## 3. The worst of three bands: the middle band in full, the lowest and highest code in use approximated
The row reads "worst of the bands in use"; the part had simulated the band nearest 4.0 GHz only.
What changed in tb/phase_noise.py:
- band_choice returns the middle band (dco_tune's rule; of two as near, the lower code), the codes
  in use (rising, whatever the order of bands.csv's rows) and the lowest and highest code in use;
  a code listed twice fails.
- The middle band's ISF run and its .noise stage as before (the same kick plan, so the same
  figures).  The lowest code in use (the fastest band, near 4.1 GHz) and the highest (near 3.9 GHz)
  each take a free-running run of FREE_CYCLES = 40 cycles at STEPS_FREE = 100 steps a cycle from
  the same .ic kick (no kicks; about 15 CPU-seconds), whose last whole cycle is frozen at the same
  20 phases, weighted by the middle band's ISF in normalised form (Gamma against phase, over the
  end band's own q_max).  The three transients run at once.
- pn_1mhz_dbc is the worst of the three; pn_1mhz_lo/mid/hi_dbc, pn_band_lo/mid/hi, pn_band_worst,
  pn_monotonic, pn_mid_worst are new; pn_src_*, pn_white_1mhz_dbc, pn_fl_corner_hz, pn_qmax_fc,
  pn_f_ghz, pn_band and pn_by_source.csv are the worst band's (each band's own curve stays in
  pn_by_source_BAND.csv); the ISF figures are the ISF run's, which every band takes.
- Savings that pay for the two end bands, each without a loss of accuracy: (a) a deck of .noise
  now holds a third of a band's phases (`alter` of the held sources and the weights between
  them): on two phases at typical the densities of every one of the 4343 noise vectors were the
  same to the last digit as two decks of one phase, and the deck's loading (0.6 of the 1.1
  CPU-seconds of a one-phase deck) is paid 3 times a band instead of 20; (b) split_sources found
  each device's sources by a scan of all names for each name (4343 a deck): 2.1 CPU-seconds a
  file, 84 CPU-seconds of the bench's own Python a band, which pn_cpu_min (ngspice only) did not
  show; a sorted search gives the same split (every device's white and flicker arrays equal, on
  a white and a baseband file of band 56 at typical) in 0.02 s.
- The decks' reference current is common.IREF (the bias mirror's redesign, staged in the tree,
  moves it to 800 uA; 50 uA, held, in these runs).
- The middle band's kick plan keeps its period estimate, which dco_tune's unwarped bands.csv now
  puts 0.04 % above the run's frequency (4.0014 against 3.9998 GHz at typical; kick_plan's spread
  holds to 0.1 %).  A run with the estimate corrected (the check run below) moved the kicks' phases
  and gave band 56 at typical -111.10 against -110.93 dBc/Hz (the tail's Gamma_dc 0.0618 against
  0.0634): the ISF method's spread between two kick plans in one band is about 0.2 dB, all in the
  baseband part.  It was left as it was, so that the middle band's figures stay those of the
  earlier runs.

### The approximation's cost, measured once at typical (outside CI)
`BENCH_JOBS=3 signoff sim build/dev/pnb.toml blocks --corner typ -D
parts=dco_tune,phase_noise,phase_noise_check --samples 0` (build/dev/pnb.toml from `python3
tb/devconf.py pnb dco_core bias_mirror dco_buf`), the working tree at eee8e41 with this work and
the loop-deck changes later committed as d93e0f1 uncommitted (none in the DCO's decks), the middle
band's kick period then from f_estimate (the run of the previous paragraph).  tb/phase_noise_check.py (a blocks part only when named) simulates each end band in
full as the middle band is (its own ISF run of 40 kicks, its own ISF, its last cycle frozen) and
takes the approximation apart:

| end band | full ISF run | approximation | error | ISF reuse alone | 100 against 200 steps a cycle | 40 cycles against the ISF run's length |
|---|---|---|---|---|---|---|
| 24 (lowest code, 4.099 GHz) | -111.51 | -111.03 | +0.48 dB | +0.49 dB | -0.004 dB | -0.009 dB |
| 91 (highest code, 3.898 GHz) | -110.91 | -111.18 | -0.27 dB | -0.26 dB | -0.004 dB | -0.010 dB |

(L(1 MHz), dBc/Hz; error = approximation - full; the middle band 56 gave -111.10 in the same run.)
The fewer steps and the shorter run cost 0.01 dB; the cost is the ISF reuse, and all of it in the
baseband part (the bias mirror's noise through the tail's Gamma_dc: band 24 -112.80 full against
-112.15 reused, band 91 -111.88 against -112.21; the white part within 0.06 dB): the tail's Gamma_dc
is 0.0573 in band 24, 0.0618 in band 56 and 0.0643 in band 91 (own ISF runs), where the approximation
takes band 56's for all.  Gamma_p's rms moves by less than 1 % (0.358, 0.356, 0.354).  The free
run's q_max is within 0.13 % of the full run's, its frequency within 0.02 %.  With the
middle band's ISF of the kept kick plan (the three corners below: tail Gamma_dc 0.0634), the part
reads -110.86 in band 24 and -111.01 in band 91 at typical, +0.64 and -0.10 dB from the full runs
above.  So the end bands' figures carry an error of up to about 0.6 dB of either sign, the size of the ISF method's own spread
between kick plans (0.2 dB) and larger than the differences between the bands (0.1 to 0.4 dB):
at the highest code the approximation read 0.10 to 0.27 dB low (optimistic), at the lowest 0.48 to
0.64 dB high.
CPU of the check: 18.4 CPU-minutes (two ISF runs, six free runs, 200 frozen phases).

### The three corners
`BENCH_JOBS=3 signoff sim build/dev/pnb.toml blocks --corner C -D parts=dco_tune,phase_noise
--samples 0`, one corner at a time (slow, fast, then typ), the working tree at d93e0f1 with this
work uncommitted (d93e0f1 changed no file of the DCO's decks).  The bias mirror's redesign was
being staged into the tree while the typical run ran: every deck of these runs took the cells
netlisted at the run's start (the same cells.spice as the run before this work), and the typical
run's .noise decks read spice/dco.spice after a change of one comment line; these figures are of
the 50 uA bias mirror.

| corner | bands in use | lowest code | middle | highest code | worst | monotonic | bias mirror (worst band) | white part | jitter | part: ngspice + own Python CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | 24..91 | 24: -110.86 | 56: -110.93 | 91: -111.01 | -110.86 (24) | yes | -111.95 | -117.79 | 0.305 ps | 5.59 + 0.09 min |
| slow | 29..85 | 29: -113.35 | 56: -113.31 | 85: -113.27 | -113.27 (85) | yes | -117.93 | -115.15 | 0.280 ps | 5.02 + 0.08 min |
| fast | 14..95 | 14: -108.88 | 53: -109.06 | 95: -109.26 | -108.88 (14) | yes | -109.35 | -119.63 | 0.308 ps | 4.75 + 0.07 min |

The middle bands read as before (typ band 56 -110.93 as in the run before this work, below; fast band 53
-109.06, as in section 2 and the clean-clone run at fde82b8).  Over the bands, L(1 MHz) moves by
0.08 (slow) to 0.38 dB (fast), monotonic at every corner, less than the approximation's error; the
worst is the fastest band at typ and fast, the slowest at slow.  At fast, the worst
corner, the row reads -108.88, 0.18 dB above the middle band and 0.88 dB inside the limit; the
approximation's error measured at the lowest code at typical was pessimistic (+0.48 to +0.64 dB),
but it was not measured at fast, and at the highest code it was optimistic (-0.10 to -0.27 dB).

Before this work, at typical: the same command at eee8e41 (others' loop-deck edits uncommitted,
none in the DCO's decks), band 56 -110.93 dBc/Hz, pn_cpu_min 4.57, the bench (dco_tune and
phase_noise) 15.59 CPU-minutes.

CPU of the part, ngspice (pn_cpu_min): typ 4.57 -> 5.59 (the runs above on this machine; the
clean-clone CI run at fde82b8 had 4.9), slow 4.5 -> 5.02, fast 4.3 -> 4.75 (CI's figures before):
+0.45 to +1.0 a corner, about +0.6 on average; the ISF run is still about 4 of them, each free run
0.25, a band's 20 frozen phases 0.28 (three decks).  The bench's own Python in the part
(pn_cpu_py_min, new) is 0.07 to 0.09 CPU-minutes; before, split_sources alone took 2.1 s a file,
40 files: 1.4 CPU-minutes a corner (at typical the bench, dco_tune with phase_noise, took 15.59
CPU-minutes before and 15.37 after: dco_tune's 9.69 from the run after, so the part took 5.9
before, 5.7 after).  The blocks bench so grows by about +0.6 CPU-minutes a corner in ngspice and
loses about 1.3 in Python: about -0.7 a corner in all, against the 1.5 allowed.

## 4. The bias mirror redesigned (met; the mirror 9.4 dB or more below the rest)
The part unchanged; bias_mirror redesigned (its schematic gives the reasons beside each device):
a 16-finger diode at 800 uA (4:1 to the tail, from one finger at 50 uA, 64:1), an rppd of 2.0 to
2.4 kohm (from rhigh, 220 kohm) and 120 MOS capacitor units of 20u x 10u (about 280 pF, 24000 um2,
from one unit).  The noise of the filter's last resistor at the tail gate beyond its corner is
4kT/(w^2 tau C), and tau sets the start-up that BIAS_WAIT covers, so tau C had to rise about a
hundredfold with tau kept near the first cut's (its start-up, 4.4 to 4.8 us to 0.1 %, already
exceeded BIAS_WAIT); the diode's flicker, filtered by the same tau, then needed the wider diode.
Sizes chosen from development decks of the mirror alone with the tail device as its load (drain
held at 0.55 V: .noise of the tail gate, and the tail current's settling from iref off to on, trap
at 5 ns; the kit's corner models as signoff's headers give them; the decks are not kept in the
project; the working tree at eee8e41), the gate noise at 1 MHz (typ / slow /
fast, nV/rtHz) and the settling to 0.1 %:

| bias_mirror | gate noise at 1 MHz | settling | tail current |
|---|---|---|---|
| first cut: 1 finger at 50 uA, 220 kohm, 1 unit | 15.8 / 18.3 / 14.2 | 4.4 us (fast) | 3.14 / 3.10 / 3.18 mA |
| 8 fingers at 400 uA, rhigh 3.6 kohm, 95 units | 1.80 / 2.12 / 1.60 | 6.8 / 6.8 / 6.4 us | 3.14 / 3.10 / 3.17 mA |
| 8 fingers at 400 uA, rppd 4u, 120 units | 1.91 / 2.13 / 1.69 | 5.6 / 6.1 / 5.2 us | 3.14 / 3.10 / 3.18 mA |
| 16 fingers at 800 uA, rppd 4u, 120 units (chosen) | 1.77 / 1.98 / 1.56 | 5.2 / 5.6 / 4.9 us | 3.14 / 3.10 / 3.18 mA |
| 8 fingers of 3u/1u at 400 uA (a larger diode of the same W/L), rhigh 0.5u x 0.6u, 120 units | 1.55 / 1.79 / 1.37 | | 2.28 / 2.41 / 2.16 mA |

A longer diode breaks the mirror (its threshold is not the 0.5u tail's), so the diode keeps the
tail's finger and grows in count and current.  At equal area and settling a larger resistor with
a smaller capacitor gives nothing (tau C is the same), and the thin-oxide capacitor's gate
leakage (10 to 22 pA/um2) through a larger resistor shifts the tail gate by 1 to 2.3 mV for each
microsecond of tau; a switch across the resistor during BIAS_WAIT would leave that shift to
settle with tau after it opens, so no start-up aid was added.

Then the blocks bench at each corner with the new cell: `BENCH_JOBS=3 signoff sim
build/dev/bias.toml blocks --corner C -D
parts=dco_tune,div_bench,detector,phase_noise,dco_temp,bias_start,model_part --samples 0`, one
corner at a time, the working tree at eee8e41 with this change, uncommitted; "before" at typical
is the same command on build/dev/bias_base.toml with the first cut's cell and 50 uA, the same
tree otherwise:

| corner | band | L(1 MHz) | bias mirror | the rest | bias below the rest | white part | tail Gamma_dc | CPU of the part |
|---|---|---|---|---|---|---|---|---|
| typ, before | 56 | -110.93 | -111.97 | -117.65 | -5.7 dB | -118.02 | 0.063 | 4.75 min |
| typ | 56 | -117.39 | -130.87 | -117.59 | 13.3 dB | -117.95 | 0.064 | 4.94 min |
| slow | 56 | -114.98 | -137.48 | -115.01 | 22.5 dB | -115.06 | 0.030 | 4.09 min |
| fast | 53 | -118.62 | -128.45 | -119.10 | 9.4 dB | -119.90 | 0.084 | 4.13 min |

(Before at slow and fast, attempt 2: -113.41 with the mirror at -118.39, and -109.06 with the
mirror at -109.51.)  The typical corner meets the architecture's -114 aim by 3.4 dB and the worst
corner (slow) is 7.0 dB inside the -108 row.  Tuning rows of the same runs (typ / slow / fast):
cover_low 3.8905 / 3.8906 / 3.8922 GHz, cover_high 4.1082 / 4.1086 / 4.1087 GHz, band_overlap
3.55 / 1.66 / 3.91 MHz, fine_step_min 83.9 / 69.9 / 78.0 kHz, fine_step_max 130.4 / 107.4 /
130.5 kHz, fine_over_coarse 2.02 / 1.28 / 2.42 (typical before: 3.8929, 4.1109 GHz, 3.33 MHz,
82.4, 123.7 kHz, 1.93); the tank's amplitude 1.037 / 0.915 / 1.109 V (typical before 1.044), the
DCO's power 4.76 / 4.35 / 5.15 mW with the reference's 0.96 mW (typical before 3.90 with 0.06).
Start-up (part bias_start): 5.16 / 5.48 / 4.83 us to 0.1 %, covered by BIAS_WAIT's new default of
896 REF cycles (7.168 us); the model's cold start 92.3 / 82.1 / 95.0 us (86 / 77 / 86 before, with
64 cycles).  The bench took 28.5 / 24.5 / 27.7 CPU-minutes a corner (28.2 before at typical).

## Where the margin is
After attempt 4 the rest of the DCO sets the figure at every corner: at typical the fixed tail
capacitor (-123.0), the coil (-124.4), the pair and the coarse bank's switches (-125.1, -125.4);
the bias mirror is 9.4 dB below the rest at fast, where the tail's Gamma_dc is largest.  A
further factor in the mirror costs area (tau C) or start-up time.
