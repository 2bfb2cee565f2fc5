# fine_step_max (at most 150 kHz a unit, every corner): attempts

The row takes the largest of each band's mean step and the local steps (fine 0->1 and 62->63) at the
lowest and highest band in use. Command of each: `signoff sim build/dev/dco.toml blocks --corner typ
-D parts=dco_tune` (cells dco_core, bias_mirror, dco_buf).

1. Unit 0.58u x 0.58u, Cfixed 0.1 pF, MOS tank cap 74u (commit 2510b0f + MCP/MCN 74u): the bands'
   mean steps are 119-123 kHz, but the fine curve bends: the local step is 93 kHz at fine 0->1 and
   161 kHz at 62->63 (band 23), 105 and 136 kHz (band 91): df/dC_tail falls as the tail capacitance
   grows, and the bank spans 290 to 510 fF of tail. Measured 161 kHz: missed.
2. Unit 0.53u x 0.53u (15 % less area, mean step aimed at about 100 kHz so that the bend stays
   under 150 kHz): mean steps 99-106 kHz, local steps 88 and 131 kHz (band 24), 96 and 107 kHz
   (band 91); fine_step_max 130.8 kHz at typ: met. With the final bench timing (1.5 ns fine settle,
   2.5 ns windows): slow 105.1 kHz, fast 132.5 kHz: met at the three corners.
3. The drawn core (extracted, merged; commit 2e3be16: unit-cell bank, 8 fixed cells, tail wiring
   110.8 fF with CF 2.44 um; `BENCH_JOBS=2 signoff sim signoff/pll.toml blocks --corner C
   --samples 0 -D parts=dco_tune`): fine_step_max 152.5 kHz at typ (the top band in use, near
   4.11 GHz; local steps 137.5 and 122.3 kHz at band 10), 98.9 at slow, 141.4 at fast: missed at
   typ. The schematic read 111.4 kHz at typ: the drawn tail (120 fF, as sized) holds, but the
   drawn bank's fine step rises faster with frequency (fine_spread 1.65 at typ over 98 bands in
   use). A larger CF lowers it but takes fine_over_coarse at slow (1.278) under 1.2 about as fast.

## The step mid-code (the sweep)

fine_step_max now also takes the sweep of the highest band in use (blocks part dco_tune): fine 0 to
63 one unit at a time, the largest mean over 5 adjacent units. On the core of attempt 3's
successor (833dbf3, every unit 0.53u x 0.53u) it read 150.545 kHz at typ (band 20, steps 35 to
40), 105.959 at slow (band 3) and 158.263 at fast (band 41, steps 33 to 38), where the bands'
mean steps gave 148.868 at fast; fine_over_coarse 1.27522 at slow (`signoff sim
signoff/pll.toml blocks --corner typ,slow,fast --samples 0 -D parts=dco_tune` at f1f589d, the
sweep at 1.5 ns a code). The step per unit against the band's mean, fitted over the code: typ 0.89
at fine 0, 1.05 at 32 to 40, 0.90 at 62; fast 0.92, 1.06 at 32, 0.82; slow 0.83, 1.06 at 48,
0.99. The tail's df/dC_tail peaks where the tail holds about half the bank, and the peak moves
with the corner.

A width a unit scales its step: a uniform scale s meets the row at fast for s <= 0.948 and keeps
fine_over_coarse at slow for s >= 0.941, a margin under 0.7 % on each: not tried.

Hand runs below: dco_tune's deck (its `_run_all`, SETTLE_SWEEP, unwarped) on a copy of the
run's netlist with the 64 units' W (and drain area and perimeter) set by hand; the sweep of band 41
at fast and band 20 at typ, and fine 0 and 63 of band 74 at slow (its smallest fine range;
the same run on the unchanged netlist read 4.0526 MHz).

4. W graded against the larger of the typ and fast profiles (1/envelope), scaled so that slow's
   range is kept, then times 0.975: W 0.49 to 0.60u, each unit its own. Largest 5-unit mean 147.54
   kHz at fast (at steps 5 to 10: the ends now the largest), 146.95 at typ (steps 58 to 63); slow's
   range x 0.970 (fine_over_coarse about 1.237). Met, with 1.6 % at fast.
5. Profiles re-read from attempt 4's sweeps (the step per unit W), the envelope again, times 0.97,
   W by groups of four units (a group the mean of its units, on a 0.005u grid: 0.55 to 0.49 to
   0.58u): 146.09 kHz at fast (steps 1 to 6), 144.59 at typ (steps 53 to 58); slow's range x
   0.962 (fine_over_coarse about 1.226).
6. Drawn: attempt 5's groups on a 0.01u grid (Magic drew 0.495u as 0.5u, and LVS stopped it):
   0.55, 0.53, 0.51, 0.51, 0.50, six of 0.49, 0.50, 0.52, 0.54, 0.56, 0.58u; layout, extraction
   and merge (`make extract`: LVS matched), `signoff sim signoff/pll.toml blocks --corner
   typ,slow,fast --samples 0 -D parts=dco_tune` on that tree: fine_step_max 145.025 kHz at typ
   (steps 53 to 58), 110.064 at slow, 146.446 at fast (steps 1 to 6; largest single step 151.8);
   fine_over_coarse 1.22967 at slow; fine_step_min 53.33 kHz at slow (47.09 before);
   band_overlap_min 1.209 MHz at slow (1.357); cover_low 3.93317 GHz at fast (3.93296);
   cover_high 4.10998 GHz at slow (4.1100). Met at every corner: 2.4 % to spare at fast, 2.5 % on
   fine_over_coarse at slow. That layout failed DRC (64 M1.b faults: the tail rail's via stacks
   0.165 um from the gate contacts of the 0.49u and 0.50u units); the rail 0.02 um lower mended
   it (the tail's wiring 111.34 fF against 111.69). The clean-clone `HOME= CI=true bash .ci/run`
   of c3a7838 (the mended layout): fine_step_max 144.81 kHz at typ (band 20, steps 53 to 58),
   109.92 at slow, 146.56 at fast (band 41, steps 1 to 6; largest single step 151.6);
   fine_over_coarse 1.2278 at slow; fine_step_min 53.12 kHz at slow; band_overlap_min 1.203 MHz
   at slow. Met at every corner. The model's cold start at typ read 100.94 us there (99.92 on the
   equal units): doc/attempts/cold_start.md.
