# Fixed tank capacitance within the rating (R3-1, DR-31): attempts

Aim: replace the fixed MOS tank capacitors (NMOS 74u x 1u, gate on the tank node, the rest at vss),
whose gate carried vdd + A, 1.61 V at slow to 1.82 V at fast, against the kit's 1.5 V for sg13_lv,
by a fixed capacitance that stays within the rating at every corner and keeps a corner shift that
offsets cap_cmim's +-10 % (DR-31), so that the range ends hold over corners (doc/attempts/
range_ends.md).

Two kinds of development probe, on the working tree at d5d24da with each candidate in place of
MCP/MCN, uncommitted, on the kit's corner libraries (slow: ss, wcs, 110 C, 1.14 V; fast: ff, bcs,
-40 C, 1.26 V):
- C-V probe: one candidate alone, its tank end driven by vdd + A sin(2 pi 4 GHz t), A the node
  amplitude of the stress part (0.52 V typ, 0.47 slow, 0.56 fast), trap at 0.5 ps for 6 ns; the
  capacitance from the fundamental's quadrature current over the last 4 cycles, the loss as the
  parallel resistance from its in-phase part, "AM" the change of capacitance for 10 % less
  amplitude; the gate node's lowest and highest voltage.
- DCO probe: tb/dco_tune.py's _tran (the blocks bench's deck: dco, coil, bias_mirror, dco_buf, its
  4 ps step and settle times, frequencies unwarped) with five segments, band 0 at fine 63 and 32,
  64/32, 127/32, 127/0; and a drift probe, 40 windows of one code (band 0, fine 63) from the start.

Figures per node; C at typ, then its shift at slow and at fast.

## 0. Today's MOS on the tank (d5d24da)
C 928 fF, -5.2 % / +5.3 %, AM -0.10 %, loss 10.1 kohm. Gate peak vdd + A: 1.61 (slow) to 1.82 V
(fast) in the stress part, over the rating. Range ends (DCO probe, typ / slow / fast): top
4.1859 / 4.2230 / 4.1450 GHz, bottom 3.7997 / 3.7641 / 3.8223 GHz. Local fine step 62 -> 63 near
4.106 GHz: 130.4 kHz (typ, band 24), 131.4 kHz (fast, band 13).

## 1. cap_cmim in series with a MOS whose gate is biased at vdd (missed the rating and the offset)
One 30u x 30u cap_cmim (1.35 pF) in series with NMOS 100u, 150u or 200u x 0.5u, the gate at vdd
through 54 kohm: the gate rides at vdd + x A (x the MOS's share of the swing, 0.65 to 0.48 for
these sizes), 1.52 to 1.62 V at fast, over the rating; and in strong inversion the MOS barely moves
with the process, so cap_cmim's +10 % is not offset: 429 to 651 fF, -0.9 to +1.5 % at slow, -0.1
to -2.6 % at fast.  A share small enough for the rating at fast (about 0.4, from vdd + x A <=
1.5 V) would weaken the offset further.  The probe also showed that one large plate is lossy:
0.055 ohm of series resistance for one 45u plate, 0.0034 ohm for sixteen cells of the same area;
the series capacitor is built of 10u cells.

## 2. Gate at 0.6 vdd (met the rating, drifted)
30 cells of 10u x 10u (4.6 pF) with NMOS 200u x 0.5u, gate at 0.6 vdd through 50 kohm: 921 fF,
-3.8 % / +3.5 %, AM -0.6 %, loss 13.2 kohm; gate 0.29 to 1.19 V. DCO probe: top 4.2091 / 4.2243 /
4.1843, bottom 3.8046 / 3.7509 / 3.8463 GHz. But the frequency fell 1.44 MHz over the first 47 ns
at typ (doc/failures.md): the MOS leaves inversion at the trough and its curved C(V) rectifies the
swing. Not taken.

## 3. NMOS and PMOS on one node at 0.5 vdd (probe only)
A CMOS pair (NMOS 150u, PMOS 150u, both 0.5u, 40 cells): -3.5 % / +4.6 % (both devices slow at
ss), gates within 0.19 to 1.06 V, but AM -1.5 %: fifteen times today's conversion of the tail's
current noise into frequency. Not taken.

## 4. Gate at 0.8 vdd and 0.75 vdd through 50 kohm
- 0.8 vdd, 22 cells, NMOS 210u: 927 fF, -1.9 % / +1.0 %, AM -0.07 %, gate 0.56 to 1.39 V. DCO
  probe: top 4.1870 / 4.1795 / 4.2012, bottom 3.8007 / 3.7327 / 3.8660 GHz; drift 2.3 (typ) and
  3.5 kHz a ns (slow).
- 0.75 vdd, 24 cells, NMOS 200u: 909 fF, -2.5 % / +1.7 %, AM -0.12 %, gate 0.49 to 1.34 V. DCO
  probe: top 4.2135 / 4.2139 / 4.2188, bottom 3.8198 / 3.7562 / 3.8794 GHz (fast 4.4 MHz over
  3.875). With 0.5 Mohm (25 cells, 205u) the drift fell to 0.13 (typ) and 0.6 kHz a ns (slow).

## 5. 0.75 vdd, 25 cells, NMOS 200u x 0.5u, 0.5 Mohm (commit fc73ee1)
`BENCH_JOBS=1 signoff sim signoff/pll.toml blocks --corner typ,slow,fast -D parts=dco_tune,stress
--samples 0` at fc73ee1: range top 4.1960 (slow) / 4.1996 GHz (fast), bottom 3.7433 / 3.8645 GHz;
the MOS gate's peak 1.261 (slow) / 1.374 V (fast), its lowest 0.400 / 0.456 V; fine_over_coarse
1.278 at slow; but fine_step_max 146.3 kHz at fast (138.6 typ), 3 % under the row, against
130.5 kHz before: the MOS's curvature near the trough adds to the fine units' gain
(doc/failures.md). DCO probe of the local step 62 -> 63 at 4.106 GHz (fast, band 33) against the
gate's bias: 146.3 kHz at 0.75 vdd, 141.3 at 0.78, 138.5 at 0.8 (typ band 26: 131.6); with linear
capacitors in the MOS's place, 110.8. One tail finger fewer (63) left it at 146.5 kHz: not the
amplitude.

## 6. 0.8 vdd, 23 cells, NMOS 205u x 0.5u, 0.5 Mohm (chosen, commit 90a82fa)
C-V probe: 922 fF, -2.1 % / +1.2 %, AM -0.08 %, loss 13.6 kohm (today's 10.1), gate 0.55 to
1.38 V. DCO probe: top 4.1897 / 4.1838 / 4.2019,
bottom 3.8027 / 3.7357 / 3.8664 GHz; drift over the first 47 ns -0.3 (slow), +0.1 (typ), +0.6 kHz
a ns (fast). The blocks runs of this design are in doc/attempts/range_ends.md.

## Stress and amplitude of the chosen tank
Part stress of `BENCH_JOBS=1 signoff sim signoff/pll.toml blocks --corner typ,slow,fast -D
parts=dco_tune,stress,phase_noise --samples 0` at 90a82fa (V, the larger of the lowest and the
highest band in use at fine 32, both devices; the kit's rating 1.5 V):

| figure | typ | slow | fast |
|---|---|---|---|
| vpk_cfix_g_v (the MOS gate node against its channel at vss) | 1.374 | 1.306 | 1.416 |
| vmin_cfix_gs_v (the gate at the swing's trough) | 0.491 | 0.469 | 0.530 |
| vpk_pair_g_v / gd / gs | 1.730 / 1.090 / 1.204 | 1.615 / 0.983 / 1.162 | 1.826 / 1.154 / 1.243 |
| vpk_fine_g_v / gd | 1.208 / 0.728 | 1.148 / 0.754 | 1.267 / 0.710 |
| bands | 25, 93 | 20, 76 | 34, 115 |

Before (d5d24da, the MOS gate on the tank): vpk_cfix_g_v 1.726 at typ (`BENCH_JOBS=1 signoff sim
signoff/pll.toml blocks --corner typ -D parts=dco_tune,stress --samples 0` at d5d24da), 1.61
(slow) to 1.82 V (fast).  The MOS gate now keeps 84 mV (fast) to 194 mV (slow) under the
rating; the series cap_cmim carries 0.2 vdd of DC and 0.3 of the node's swing.  The pair's gate
against vss (vpk_pair_g_v) still reaches 1.83 V at fast; its oxide sees the gate against its
conducting channel, 1.24 V at most (gate-source) and 1.15 V (gate-drain).

Tank amplitude (dco_amp_vpk, differential, fine 32 of the band nearest 4.0 GHz): 1.044 / 0.924 /
1.120 V, against 1.037 / 0.915 / 1.109 V in the clean-clone CI run at a34056d (and 1.037 / 0.915 at
typ / slow in the phase-noise run at d5d24da below): 0.6 to 1.0 % more, from the lower loss of the fixed
capacitance.  One tail finger is 1.6 % of the current, so MT keeps its 64 fingers and the 4:1
mirror (63 fingers, probed on attempt 5's netlist at fast band 33: amplitude -1.2 %, the fine step
unchanged).

## Phase noise of the chosen tank
The part phase_noise (L at 1 MHz, dBc/Hz, the worst of its three bands, by source group) before,
`BENCH_JOBS=1 signoff sim signoff/pll.toml blocks --corner typ,slow -D parts=dco_tune,phase_noise
--samples 0` at d5d24da, and after, `BENCH_JOBS=1 signoff sim signoff/pll.toml blocks --corner
typ,slow,fast -D parts=dco_tune,stress,phase_noise --samples 0` at 90a82fa (its phase_noise holds
the new MOS gate nodes at each frozen phase and counts the series capacitor and the rhigh
resistors in the group cfix):

| source | typ before | typ after | slow before | slow after | fast after |
|---|---|---|---|---|---|
| total | -117.17 | -118.21 | -114.94 | -116.44 | -118.77 |
| cfix (fixed capacitance) | -122.74 | -128.89 | -119.12 | -125.11 | -131.79 |
| pair | -125.00 | -125.09 | -122.41 | -122.50 | -127.01 |
| tail | -125.75 | -125.63 | -128.81 | -129.15 | -123.82 |
| bias mirror | -130.84 | -130.62 | -137.65 | -138.58 | -127.26 |
| coil | -124.53 | -124.58 | -122.37 | -122.40 | -126.25 |
| coarse bank | -124.60 | -124.67 | -121.85 | -121.78 | -126.87 |
| fine bank | -137.44 | -137.44 | -137.18 | -137.33 | -138.41 |
| dco_buf | -143.56 | -143.63 | -141.64 | -141.73 | -145.18 |
| white part | -117.71 | -118.95 | -115.01 | -116.53 | -120.61 |
| flicker part | -126.47 | -126.26 | -132.68 | -133.36 | -123.37 |
| worst band | 24 | 25 | 29 | 20 | 34 |
| jitter (ps) | 0.308 | 0.308 | 0.284 | 0.280 | 0.316 |

The fixed capacitance falls 6.2 dB (typ) and 6.0 dB (slow): the MOS carries 0.7 of the swing and
its loss goes with its share (13.6 against 10.1 kohm a node in the C-V probe); the group holds the
rhigh bias resistors too.  The totals improve by 1.0 dB (typ) and 1.5 dB (slow, the worst corner);
every other group is within 1 dB of before, and the coil, the pair and the coarse bank's switches
now set the figure.

## Settling of the MOS gates' mean: a slow tail after large band changes
The MOS gates' DC comes through 0.5 Mohm onto about 4.8 pF (CSP and the MOS): tau about 2.4 us.
Their mean over a cycle moves with the amplitude (the MOS's curvature rectifies a little of the
swing), so after a change of amplitude the frequency settles with that tau.  DCO probe (the
chosen netlist, dco_tune's settle times, windows of MEAS after band 0 -> 127 at fine 32, against
the 30th window): slow +12, +6, +4, +2 kHz at 0, 10, 19, 29 ns after the change; fast -12, -9,
-5, -2 kHz; the former tank at fast within 1 kHz throughout.  From 10 ns on the drift is 0.25
(slow) to 0.37 kHz a ns (fast), which over tau is about 0.6 to 0.9 MHz still to come after the
largest band change (6 to 9 fine units), falling to 5 % after three tau.  After the start-up
it is within BIAS_WAIT (7.2 us, three tau); dco_tune's sweeps and local steps cancel a drift of
this rate (their own rule), but the band search of the logic counts frequencies a few us after
each band change, and the real-number model has no such tail: the loop's band search and its
handover should be checked against it (the loop bench, not run in this work).

## 7. A PMOS beside the NMOS to null dC/dV (probe only, not taken)
A PMOS 25u x 0.5u on each MOS gate node (source, drain and well at vdd_dco, so only 0.6 V across
its oxide), NMOS 193u, 23 cells, 0.8 vdd: in the C-V probe dC/dV of the gate's bias fell from
83 / 111 / 56 fF/V to 3 / 27 / -20 fF/V (typ / slow / fast), AM +0.04 %, -2.1 % / +1.5 %.  In the
DCO probe the tail after band 0 -> 127 shrank (slow within 1 kHz, fast +7 kHz at 0 ns), the range
ends stayed within 2 MHz (top 4.1899 / 4.1830 / 4.2001, bottom 3.8037 / 3.7373 / 3.8652 GHz), but
the PMOS's curvature, of the other sign, cut the fine units' gain: the local step 62 -> 63 at
4.106 GHz at fast 138.5 -> 86.3 kHz, and band 0's range from fine 32 to 63 at slow 2.9 -> 2.4 MHz,
which would take fine_over_coarse at slow from 1.27 to about 1.06, under its 1.2.  The fixed
capacitance's curvature is a second handle on the fine step (the NMOS raises it, a PMOS lowers
it); this work leaves the fine bank's gain as the NMOS form gives it.

## 8. The bias's settling after a band change, and its FM noise (review: RB's 2.4 us tail)
The review found that the MOS gates' mean, moved by a change of amplitude, returned to cfb through
0.5 Mohm with tau about 2.4 us, while the band search counts from 64 ns after each band change
(settle = 8 REF cycles); and that with a lower RB the divider's noise and the supply reach the
gates unfiltered.  The node's steady state is cfb whatever RB (no DC current), so RB only sets the
return's speed, at a cost in Q: RB loads the tank as RB / k^2 (k = 0.7, the node's share of the
swing) against its 280 ohm a side.  Aim: within 20 kHz of the final frequency 64 ns after a band
change 0 -> 127 and 63 -> 64, at every corner.

Measured by the new run bias_tail of dco_tune (its docstring): fine 32, band 63 from the start,
63 -> 64, band 0, 0 -> 127, 20 windows of 4 ns after each change, fitted by a + b t + A exp(-t /
tau) from 8 ns on (the line is the tail mirror's start-up drift, which the loop has settled by
BIAS_WAIT); "tail64" is what the exponential still has to go at 64 ns.  Probes of that run alone
(a temporary part calling it, on the working tree, uncommitted), 4.1 CPU-minutes a corner:

| RB (each) | decoupling of cfb | corner | 0 -> 127: A, tau, tail64 | 63 -> 64: A, tau, tail64 |
|---|---|---|---|---|
| rppd 0.5u x 5u (about 2.3 kohm) | MOS 8 x 50u x 10u (49 pF) | typ | -39.9 kHz, 10.6 ns, -0.09 kHz | -6.1 kHz, 9.2 ns, -0.006 kHz |
| | | slow | -74.7 kHz, 12.6 ns, -0.46 kHz | -31.8 kHz, 4.3 ns, 0.00 kHz |
| | | fast | -14.9 kHz, 9.4 ns, -0.02 kHz | -5.7 kHz, 7.7 ns, -0.001 kHz |
| rppd 0.5u x 10u (about 4.5 kohm) | the same | typ | -33.4 kHz, 20.3 ns, -1.43 kHz | +21.2 kHz, 17.0 ns, +0.49 kHz |
| | | slow | -66.7 kHz, 24.4 ns, -4.85 kHz | +46.9 kHz, 26.3 ns, +4.13 kHz |

The fits' rms 18 to 34 Hz (0 -> 127) and 100 to 174 Hz (63 -> 64).  The exponential's size A is
some 70 kHz, not the 0.6 to 0.9 MHz that 2.4 us would leave: with a tau of tens of ns the gates'
mean returns while the amplitude is still settling.  The 63 -> 64 figure carries the start-up's
own tail too (band 63 runs only 50 ns from the start), so it overstates that change.

Both meet 20 kHz; 4.5 kohm is taken: half the Q cost (3 % against 5 % of the tank's loss) for a
tail64 of 5 kHz at most.  RB's own noise then FM-modulates the DCO: its v_n = sqrt(4kT RB) at
1 MHz, under RB's pole (about 8 MHz with 4.6 pF), and L goes with RB, so halving the Q cost costs
3 dB in the group's RB share.

cfb's decoupling: MCB, NMOS gate on cfb, the rest at vss (in inversion at 0.95 V).  The first cut,
8 x 50u x 10u, read Cgg 49.3 pF at typ (.op of the cfix_mod deck; cfb 0.9500 V, the gates 36 uV
below it from the MOS gates' leakage through RB); with RB 2.3 kohm the group cfix_mod read at typ,
band 59 (a probe of tb/cfix_mod.py's run_group on the typ netlist of the probe above): -128.37
dBc/Hz at 1 MHz, of it RB -130.30, the divider -133.38, MCB's channel -142.22, the MOS halves
-153.21; K_p -57.4 and K_n -51.5 MHz/V; 15.6 kHz of DCO shift per mV of vdd_dco at 1 MHz through
cfb.  The divider's share was 3 dB under RB's, so MCB was doubled to 16 x 50u x 10u (about
100 pF, a pole near 0.1 MHz with the divider's 16 kohm).  In the loop's pushing band (20 to
60 MHz) the supply reaches the gates 200x down or more (an estimate from the slope and the pole,
not a run: 0.8 x 109 MHz/V at DC over 200 gives about 4 kHz of FM for a 10 mV sinusoid at 20 MHz,
some 0.02 ps peak to peak, against the 4 ps of dj_supply).

A lower k (a smaller series cap_cmim against a larger MOS) would cut the Q cost for the same tau,
as k CSP; it moves the range ends and the corner offset of attempts 5 and 6 and was not tried here.

### The chosen bias (RB 4.5 kohm, MCB 100 pF): blocks run at three corners
`BENCH_JOBS=1 signoff sim signoff/pll.toml blocks --corner typ,slow,fast -D
parts=dco_tune,stress,phase_noise --samples 0` at 1d0e992 (before: the same command at 90a82fa,
sections above):

| figure | typ | slow | fast |
|---|---|---|---|
| cfix_tail64_0_127_khz (still to settle 64 ns after 0 -> 127) | -2.16 | -7.28 | -0.55 |
| cfix_rate64_0_127_khz_ns (its drift then) | +0.096 | +0.263 | +0.027 |
| cfix_tau_0_127_ns | 22.5 | 27.7 | 20.5 |
| cfix_tail64_63_64_khz (with the start-up's own tail) | +1.03 | +6.27 | +0.32 |
| cfix_rate64_63_64_khz_ns | -0.054 | -0.227 | -0.018 |
| cfix_tau_63_64_ns | 19.0 | 27.7 | 18.2 |
| range_top_ghz / range_bottom_ghz | 4.1974 / 3.8084 | 4.1908 / 3.7402 | 4.2099 / 3.8731 |
| cover_low_ghz / cover_high_ghz | 3.8914 / 4.1095 | 3.8908 / 4.1100 | 3.8915 / 4.1104 |
| fine_over_coarse | 1.976 | 1.207 | 2.640 |
| fine steps (kHz) | 73.4 to 117.9 | 53.0 to 87.7 | 78.8 to 128.8 |
| band_overlap_min_mhz | 3.63 | 1.44 | 4.53 |
| dco_amp_vpk (V, differential) | 1.018 | 0.900 | 1.096 |
| vpk_cfix_g_v / vmin_cfix_gs_v | 1.350 / 0.501 | 1.287 / 0.484 | 1.385 / 0.534 |
| vpk_pair_g_v / gd / gs | 1.717 / 1.065 / 1.186 | 1.602 / 0.958 / 1.148 | 1.813 / 1.128 / 1.223 |
| vpk_fine_g_v / gd | 1.208 / 0.729 | 1.148 / 0.755 | 1.267 / 0.711 |

Every fixed-capacitance device stays within the kit's 1.5 V (the MOS gates 1.385 V at most, MCB's
gate at cfb, 0.95 V); the fit's rms 28 to 35 Hz (0 -> 127) and 102 to 188 Hz (63 -> 64).  The
costs: amplitude 2.2 to 2.6 % lower than with 0.5 Mohm (1.044 / 0.924 / 1.120 V at 90a82fa), RB's
load; fine_over_coarse at slow 1.274 -> 1.207, 0.6 % above its 1.2: the bias resistor now also
loads the gates' 2 f0 common-mode ripple, which the MOS's curvature had turned into fine gain (a
lower RB would take it under 1.2; the fine bank's gain is the lever for margin).  bias_tail costs
3.7 to 4.1 CPU-minutes a corner (dco_tune 13.5 / 12.9 / 15.6 against 11.1 / 10.6 / 13.1 in the range ends' run, doc/attempts/range_ends.md; a shared machine).

Phase noise at 1 MHz (dBc/Hz, worst band of the three simulated):

| source | typ | slow | fast | typ before | slow before | fast before |
|---|---|---|---|---|---|---|
| total | -117.38 | -115.13 | -118.39 | -118.21 | -116.44 | -118.77 |
| cfix_mod (bias FM, new) | -126.16 | -122.34 | -130.53 | not counted | not counted | not counted |
| of it RB / divider / MCB / MOS | -126.5 / -138.4 / -144.4 / -153.6 | -122.6 / -134.9 / -144.8 / -155.4 | -131.1 / -141.9 / -144.1 / -153.1 | | | |
| cfix | -128.22 | -124.61 | -131.14 | -128.89 | -125.11 | -131.79 |
| pair | -125.17 | -122.04 | -127.05 | -125.09 | -122.50 | -127.01 |
| tail | -125.50 | -128.13 | -123.75 | -125.63 | -129.15 | -123.82 |
| bias mirror | -131.04 | -139.32 | -127.41 | -130.62 | -138.58 | -127.26 |
| coil | -124.31 | -121.30 | -126.09 | -124.58 | -122.40 | -126.25 |
| coarse bank | -124.29 | -122.39 | -126.62 | -124.67 | -121.78 | -126.87 |
| fine bank | -136.75 | -136.27 | -137.97 | -137.44 | -137.33 | -138.41 |
| dco_buf | -143.29 | -141.05 | -144.93 | -143.63 | -141.73 | -145.18 |
| worst band | 27 | 77 | 37 | 25 | 20 | 34 |
| jitter (ps) | 0.310 | 0.280 | 0.320 | 0.308 | 0.280 | 0.316 |
| K_p / K_n (MHz/V) | -60.6 / -51.6 | -80.9 / -68.2 | -42.0 / -36.4 | | | |
| DCO shift per mV of vdd_dco at 1 MHz via cfb (kHz) | 9.2 | 15.3 | 5.1 | | | |

The total is 0.8 (typ), 1.3 (slow) and 0.4 dB (fast) worse, nearly all of it the new group, whose
RB share is its own thermal noise (4kT RB at the node, under its pole) through K.  The former
0.5 Mohm had the same mechanism, uncounted: its noise at the node at 1 MHz is 4kT Re(Z), Re(Z) =
RB / (1 + (w RB C)^2) = 2.2 kohm with 4.6 pF, half of today's 4.5 kohm, so by the same K it stood
about 3 dB under today's RB share (an estimate, not a run: -125.7 at slow, total about -115.95,
so the settling costs about 0.8 dB at slow against an honest former figure).  K differs 15 %
between the nodes at each corner (p above n), in both ends' runs alike; not examined further.
The end bands take the middle band's curve (K and the node noise are not measured there).  Ways down: a smaller K (a MOS flatter at its bias,
against the fine gain, attempt 7) or a lower k (section 8's last paragraph).

K's window.  The run above read K over 6-12 ns after the start-up kick, while the gates' own
start-up tail (tau 17 to 28 ns) was still going: a probe of tb/cfix_mod.py's K runs on the typ
netlist of that run, band 60, read K_p / K_n -57.0 / -53.9 MHz/V over 30-40 ns against
-60.6 / -51.6 over 6-12 ns; their sum, which cfb's noise meets, agrees within 1 %, and
K_p^2 + K_n^2, which RB's meets, reads 0.12 dB lower.  cfix_mod now reads K over 30-40 ns (four
40 ns transients, about 2 CPU-minutes a corner against 0.5); the three-corner figures above are
of 6-12 ns and were not run again.
The group itself at typ, band 60, with the 30-40 ns window (tb/cfix_mod.py's run_group at 85c83ef
on that run's typ netlist, outside signoff): -126.29 dBc/Hz at 1 MHz against -126.16 in the run;
RB -126.64, divider -138.48, MCB -144.49, MOS halves -153.76; 9.1 kHz per mV of vdd_dco at 1 MHz.
