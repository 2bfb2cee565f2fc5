# Cfixed: the fixed tail capacitance found again by a noise and ISF sweep

The specification ("The IP"): the optimum fixed tail capacitance is found again by an ngspice
.noise and ISF sweep, and the published 50 aF step and factor of 20 are re-checked, not used as
pass marks. The published design ("A High-Resolution Tail-Capacitor Based Tuning Scheme for
LC-DCO", section II.B and section III) finds its phase-noise optimum near 1 pF (a 200 fF step, 65
nm, a tail parasitic of 0.5 to 1 pF) and chooses Cfixed = 1 pF for a 2 dB gain.

## Method
Blocks part `cfixed_sweep` (outside the default parts), `make cfixed-sweep`: at each value a copy
of the run's netlist with CF a square cap_cmim of that capacitance at typical (removed at 0), the
tank, fine bank, bias and buffer load as built. At each point: the bands for 3.9, 4.0 and 4.1 GHz
located as the core bench does; the 3.9 and 4.1 GHz bands at fine 0, 1, 0, 32, 62, 63, 62 (mean
step, fine range, local steps at both ends as dco_tune takes them); the 4.0 GHz band at fine 0, 32,
63, whose unit capacitance is dco_tune's (ceff_step_af, desens_factor); and phase_noise's ISF run,
.noise at 20 frozen phases and L(f) in the 4.0 GHz band at fine 32. fine_over_coarse_est is the
smallest of the three fine ranges over the largest smooth coarse step at those bands (from the
located bank's fitted 1/f^2, no carry's DNL).

## Run 1: the sweep, typ and slow
`make cfixed-sweep` (signoff sim signoff/pll.toml blocks --corner typ,slow --samples 0 -j 2
-D parts=cfixed_sweep, BENCH_JOBS=1) at commit 3ceb709: 72.3 CPU-minutes (typ 36.5, slow 35.8).
The same command at commit 808825d (the same part, fewer noise groups in its table) gave the same
figures to the last digit in 66.6 CPU-minutes. Table: doc/cfixed_sweep.csv; plot:
doc/plots/cfixed_sweep.png. The 0.1 pF point is an 8.11 um square (100.0 fF at typical), the
schematic's CF 8 um (97.3 fF).

| corner | Cfixed pF | L(1 MHz) | tank MOS C | coil | pair | coarse | tail | amplitude V | ceff aF | desens | fine step kHz | fine/coarse (est) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0 | -117.28 | -122.9 | -124.7 | -125.0 | -125.4 | -125.2 | 1.019 | 33.1 | 88.2 | -19.4..99.0 | 1.27 |
| typ | 0.05 | -117.34 | -123.0 | -124.5 | -125.1 | -125.4 | -125.5 | 1.029 | 41.7 | 70.1 | 63.8..113.1 | 1.84 |
| typ | 0.1 | -117.39 | -123.0 | -124.4 | -125.1 | -125.4 | -125.8 | 1.038 | 43.1 | 67.7 | 83.4..130.6 | 2.03 |
| typ | 0.2 | -117.45 | -123.1 | -124.1 | -125.1 | -125.4 | -126.5 | 1.048 | 37.5 | 78.0 | 65.3..119.2 | 1.67 |
| typ | 0.4 | -117.50 | -123.1 | -123.8 | -125.0 | -125.3 | -127.6 | 1.057 | 23.3 | 125.3 | 39.7..81.1 | 0.97 |
| slow | 0 | -114.77 | -119.0 | -122.1 | -122.1 | -122.2 | -127.3 | 0.894 | 25.5 | 105.4 | -4.7..80.8 | 0.79 |
| slow | 0.05 | -114.90 | -119.1 | -122.1 | -122.2 | -122.3 | -128.0 | 0.907 | 32.8 | 81.8 | 54.6..95.3 | 1.16 |
| slow | 0.1 | -114.98 | -119.2 | -122.0 | -122.3 | -122.4 | -128.7 | 0.915 | 34.0 | 79.1 | 69.2..107.6 | 1.28 |
| slow | 0.2 | -115.08 | -119.3 | -122.0 | -122.3 | -122.4 | -129.9 | 0.927 | 29.1 | 92.3 | 55.2..91.8 | 1.15 |
| slow | 0.4 | -115.12 | -119.4 | -121.8 | -122.3 | -122.4 | -131.4 | 0.937 | 17.6 | 152.2 | 33.0..57.6 | 0.66 |

(L(1 MHz) and the shares of the largest groups at 1 MHz in dBc/Hz: tank MOS C is the fixed tank
capacitance MCP and MCN, coarse the coarse bank's switches, tail the tail device MT, pair M1 and
M2; the bias mirror lies at -131 (typ) and -137 (slow), the fine units and their drivers at -136
to -141. Amplitude: the differential peak at fine 32. The bands nearest 4.0 GHz are 54 to 57. The
tail's small-signal capacitance at 2 f0 without CF is 374 fF at fine 0 and 190 fF at fine 63 at
typical, so the fine bank swings 184 fF, 2.92 fF a unit.)

## Run 2: two more points at slow, round the peak
`CFIXED_PF=0.075 signoff sim signoff/pll.toml blocks --corner slow --samples 0 -D
parts=cfixed_sweep` and the same with 0.15, BENCH_JOBS=1, working tree at 808825d: 6.5 and 6.4
CPU-minutes.

| Cfixed pF | L(1 MHz) | ceff aF | desens | fine step kHz | fine/coarse (est) |
|---|---|---|---|---|---|
| 0.075 | -114.94 | 33.9 | 79.2 | 71.5..104.4 | 1.25 |
| 0.15 | -115.04 | 32.2 | 83.5 | 62.4..102.6 | 1.27 |

With runs 1 and 2, fine/coarse at slow is 1.16, 1.25, 1.28, 1.27, 1.15 at 0.05, 0.075, 0.1, 0.15,
0.2 pF: a parabola through the middle three peaks at 0.118 pF with 1.289, 0.007 above 0.1 pF.
It holds 1.2 from about 0.06 to 0.18 pF (linear between the points).

## What the sweep shows
- Phase noise falls slowly and monotonically with Cfixed: 0.22 dB (typ) and 0.35 dB (slow) from
  0 to 0.4 pF, no optimum inside the range. The tail device's share falls 2.4 dB (typ) and 4.1 dB
  (slow) and the amplitude rises 4 to 5 % at the same power, as section II.B of the published
  design has it (the tail capacitance shunts the tail's noise and raises the amplitude); the
  pair's share does not move. But the tail is one of five shares within 3 dB of each other at typ
  and 9.5 dB under the largest at slow, the fixed tank MOS capacitance (MCP, MCN: -123.0 typ,
  -119.2 slow, 38 % of the total at slow), so its gain hardly reaches the total. With a coil Q of
  10 to 12 instead of 19, the published 2 dB is not there to win.
- The fine step has a maximum in Cfixed. In the 3.9 GHz band the frequency against the tail
  capacitance turns between 190 and 240 fF (the tail at fine 63 with 0 and 0.05 pF): at 0 pF the
  step at fine 62 to 63 there is -19.4 kHz (typ) and -4.7 kHz (slow), so the fine code would not be
  monotonic.
  Above 0.1 pF df/dC_tail falls as the tail fills: at 0.4 pF the smallest step is 33 kHz at slow,
  under the 40 kHz row, and fine/coarse 0.66.
- ceff_step_af is greatest and desens_factor least at 0.1 pF at both corners (43.1 aF and 67.7 at
  typ, 34.0 aF and 79.1 at slow); the factor's spread over the two corners (slow over typ) is 1.17 at
  0.05 and 0.1 pF, 1.18 at 0.2, 1.19 at 0, 1.21 at 0.4. The published 50 aF and factor of 20 are
  not this design's figures: its unit's tail step is 2.7 (slow) to 2.9 fF (typ; published about
  1 fF), desensitised by 68 to 79 to 34 to 43 aF.

## Choice: 0.1 pF, 8u x 8u (unchanged)
The rows Cfixed moves are the tuning rows (phase noise hardly), and fine/coarse at slow is the tightest: 0.1 pF
sits at its peak (1.28), within 0.01 of the best, with the window of 1.2 reaching from about 0.06
to 0.18 pF, wide enough for cap_cmim's +-10 % corner and the tail capacitance the layout adds.
There ceff is greatest and desens least, and both are flat in Cfixed, so the step moves least
with the capacitor's own spread. Phase noise gives 0.11 dB (typ) and 0.14 dB (slow) against 0.4
pF, where the tuning fails. The schematic's CF stays; its comment now gives the sweep's reason.

## Checks against the full part
At the schematic's 8 um CF, dco_tune at slow (the clean-clone `bash .ci/run` at a34056d, signoff
run signoff/pll.toml) read fine_over_coarse 1.282 and fine_step_min 69.865 kHz, against this
sweep's 1.282 (est) and 69.20 kHz at 0.1 pF; at typ ceff 43.184 aF and desens 67.641 against
43.15 and 67.70. After unit_capacitance was taken out of dco_tune's run, `BENCH_JOBS=2 signoff
sim signoff/pll.toml blocks --corner typ --samples 0 -D parts=dco_tune` at 7283c00 read the same
ceff_step_af 43.1843 and desens_factor 67.6412, fine_step 83.90 to 130.40 kHz and fine_over_coarse
2.024 (this sweep's estimate at 0.1 pF: 2.028), 10.5 CPU-minutes. The smooth coarse step is so the
largest in use at this tank; the sweep's
run on the repaired tank (Run 2) confirms the chosen value.

## CPU
A point takes 6.4 to 6.8 CPU-minutes in the run at 808825d and 6.7 to 7.7 in the run at 3ceb709
(one ngspice a corner, two at once, on a machine shared with other work: the same decks took more
CPU under a heavier load): the ISF run about 4.4 (phase_noise's kicked transient, 75,000 steps),
the tuning runs 1.8 (locate 0.23, each end band 0.6 to 0.7, the 4.0 GHz band 0.3), the .noise
decks 0.33. Ten points took 66.6 and 72.3 CPU-minutes, above the 60 aimed. The end bands' local
steps (1.2 CPU-minutes a point) are what found the fold at 0 pF and the 33 kHz at 0.4 pF, so they
stay; the ISF run is phase_noise's own and is not cut here.

## Run 2: the repaired tank (fixed capacitance of cap_cmim in series with a biased MOS)
`make cfixed-sweep` at commit 2e00713 (the repaired fixed capacitance with its decoupled bias, the
coarse bank of d5d24da): 57.7 CPU-minutes (typ 28.9, slow 28.7). Table: doc/cfixed_sweep.csv;
plot: doc/plots/cfixed_sweep.png. The phase noise is the part's device groups; the fixed
capacitance's bias modulation (group cfix_mod of the phase-noise part) does not depend on Cfixed
and is not in these figures.

| corner | Cfixed pF | L(1 MHz) dBc/Hz | ceff aF | desens | fine step kHz | fine/coarse (est) |
|---|---|---|---|---|---|---|
| typ | 0 / 0.05 / 0.1 / 0.2 / 0.4 | -118.12 / -118.13 / -118.16 / -118.24 / -118.33 | 31.0 / 40.5 / 42.6 / 37.4 / 22.9 | 94.2 / 72.1 / 68.6 / 78.2 / 127.3 | -28.8..93.3 / 56.6..108.3 / 73.2..128.5 / 54.9..119.5 / 28.5..81.5 | 1.17 / 1.76 / 1.99 / 1.68 / 0.95 |
| slow | same | -115.84 / -115.95 / -116.03 / -116.14 / -116.21 | 22.7 / 30.1 / 31.4 / 26.8 / 15.7 | 118.3 / 89.4 / 85.7 / 100.2 / 171.3 | -10.5..70.2 / 49.4..87.5 / 52.6..99.8 / 38.0..85.4 / 16.5..53.9 | 0.67 / 1.05 / 1.17 / 1.03 / 0.56 |

The choice stands: 0.1 pF again gives the widest fine range (its smooth estimate at slow 1.17,
dco_tune's own figure on this tank 1.207, which counts the carries), the largest ceff and the
least desensitisation at both corners; phase noise moves 0.2 dB over the sweep. The repaired tank
took about 0.1 of the fine range at slow (1.28 to 1.17 by the estimate), so the window of 1.2 is
narrower than before; a smaller Cfixed does not widen it (1.05 at 0.05 pF).
