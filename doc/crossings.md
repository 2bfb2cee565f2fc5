# Crossings of the corners' ranges

The three corners of the specification pair slow devices with heat and low supply (slow: ss, wcs
passives, coil Q 10, 1.14 V, 110 C) and fast devices with cold and high supply (fast: ff, bcs
passives, Q 12, 1.26 V, -40 C). Two crossings of those ranges were run once, outside CI, on each
block's shortest bench:

- **slow and cold**: the slow corner at -40 C (1.14 V), `signoff sim CONFIG BENCH --corner slow --at temp=-40`
  (run folder `slow_temp_-40.0`);
- **fast and hot at 1.14 V**: the fast corner at 110 C and 1.14 V,
  `signoff sim CONFIG BENCH --corner fast --at temp=110 --at vdd=1.14` (run folder
  `fast_temp_110.0_vdd_1.14`).

A third kind of crossing, transistors against the other passives, is run in CI for the DCO's
reach (bench `xing`: the next section); the sections after it record the two crossings above.

CONFIG is a private configuration: `build/dev/xing.toml` from
`python3 tb/devconf.py xing dco_core bias_mirror dco_buf div2_tspc div_retime div_drv ref_buf clk_buf sa_latch sr_latch`
with the `pd_offset` deck bench of the sign-off configuration added, and `build/dev/xing_core.toml`,
a copy of the DCO core's configuration under another name. `BENCH_JOBS=2` throughout. Narrowed
runs exit 1 because the other rows stay unmeasured; the figures below are the printed ones.

Every block kept working at both crossings and every row with a limit was met: nothing was
mended, and no crossing needs an `at` entry to hold a mended case. The thinnest margins are the
divider's highest frequency at slow and cold (4.494 GHz against 4.4, where slow gives 5.395) and
the smallest fine step at fast and hot (46.5 kHz against 40, where the normal corners give 68.5
to 82.6).

Runs: every crossing run, and the normal-corner runs marked "this set", were made on the circuits
of commit d78024c, which no commit up to e0ad3cc changed (detector part at slow and cold: working
tree at d78024c; the rest: working tree at 9faa1cd, uncommitted, from 16:32 to 17:07 UTC, and at
1f939a8, uncommitted, from 17:07 to 17:27 UTC). tb/core.py and tb/stress.py were the uncommitted
forms committed unchanged in 0c9ea5a; tb/dco_tune.py carried uncommitted changes of the working
tree at each run's start.

## Transistors against the other passives (DCO reach; bench xing, in CI)

The corners pair ss with wcs passives and ff with bcs. cap_cmim and the MOS devices vary
independently, so bench `xing` (tb/crossing.py) runs the corner's transistors and supply against
the other passives, temperature and coil (the parameter `passives` of its rows' `at`): band 0 at
fine 63 (top) and band 127 at fine 0 (bottom) of the extracted core, dco_buf as the load. Rows:
xing_top (top at least 4.1 GHz) and xing_reach_fast (4.0 GHz at least 10 MHz inside the reach) at
ff, 1.26 V, 110 C, wcs, coil Q 10, L x 1.01 (ffw); xing_bottom (bottom at most 3.9 GHz) and
xing_reach_slow at ss, 1.14 V, -40 and 110 C, bcs, Q 12, L x 0.99 (ssbc, ssbh).
Runs: `signoff sim signoff/pll.toml xing` at 50d62e1 with the bench added; the bench xing of
`bash .ci/run` on a clean clone of 3381bdf, whose circuits are 930e6b9's.

| Figure | Limit | 50d62e1 (ties 1u) | 930e6b9 (ties 0.3u) |
|---|---|---|---|
| range_top_ghz, ffw (xing_top) | at least 4.1 | **3.98645** | **4.03547** |
| range_bottom_ghz, ssbc / ssbh (xing_bottom) | at most 3.9 | **3.9769** / **3.9757** | **3.97042** / **3.96978** |
| reach_margin_mhz, ffw (xing_reach_fast) | at least 10 | **-13.55** | 35.47 |
| reach_margin_mhz, ssbc / ssbh (xing_reach_slow) | at least 10 | 23.10 / 24.32 | 29.58 / 30.22 |

The coverage rows fail at these crossings on both cores and stand in `signoff/pending`: holding
3.9 to 4.1 GHz at both would take a bank span 1.46 times the present one, which the fine range
cannot follow (fine_over_coarse 1.275 at slow; doc/attempts/xing.md). 4.0 GHz is inside the reach
at every crossing since 930e6b9, by 29 MHz or more.

Cause on 50d62e1: an off coarse cell's PMOS tie (gate at vss, source on the follower's copy of
the tank node near 0.6 V) sits near its threshold; its inverted channel's gate capacitance grows
with ff, supply and heat and moved the bank's top 96 MHz from ss to ff (wcs, 110 C, 1.14 V), on
top of cap_cmim's wcs shift. The fixed capacitance's MOS, in inversion, is not the cause (4 of its
14 fingers fewer left that shift as it was).

Beyond the reach, outside CI, on the core of 930e6b9: a private configuration whose corners are
ffw and ssbc (the other leaf cells as in signoff/pll.toml), `signoff sim CONFIG loop --corner
ffw,ssbc` (form ci) and `signoff sim CONFIG blocks --corner ffw,ssbc -D
parts=dco_tune,band_switch,div_bench,detector,dco_temp,model_part`, BENCH_JOBS=1:

| Figure | Limit at the corners | ffw | ssbc |
|---|---|---|---|
| lock_cycles (transistors, worse sign) | at most 40 | 30 | 19 |
| preset (band, fine), residual units | at most 0.5 | 10, 14: 0.330 | 112, 28: 0.112 |
| step_error_pct, code_match | at most 20; 1 | 3.77; 1 | 3.78; 1 |
| cold_start_us (model, band search from reset) | at most 100 | 98.52 | not measured: div_bench failed |
| model_assert_failures (the ramp's handover hit, ps) | 0 (5 ps) | **1** (13.75) | not measured |
| cover_low / cover_high, GHz | 3.9 / 4.1 | 3.8924 / **4.0355** | **3.9704** / 4.1135 |
| fine_step_min / max, kHz | 40 / 150 | **25.1** / 76.0 | 112.8 / **154.6** |
| fine_over_coarse; band_overlap_min, MHz | at least 1.2; 0 | 1.327; 1.20 | 3.429; 6.19 |

The loop locks at both crossings, and at ffw the model's cold start ends in lock (the issue's
FAIL, "the target lies above every band", no longer comes). The fine steps leave their row's range
at both (the smallest where the swing is small, at ffw's lowest bands in use; the largest at
ssbc's highest), and at ssbc div_bench's restart found no clean retimed release within 1 ns, so
the model did not run there: both are listed in `signoff/pending`, not yet mended.

## Detector (sa_latch, sr_latch, ref_buf; div_drv in the DIV path)

Commands: `signoff sim build/dev/xing.toml blocks --corner slow --at temp=-40 -D parts=detector`,
`signoff sim build/dev/xing.toml blocks --corner fast --at temp=110 --at vdd=1.14 -D parts=detector`,
and the same two crossings of `signoff sim build/dev/xing.toml pd_offset ... --samples 0`.
Normal corners: the detector part at typ, slow and fast of the sixth `pd_offset` attempt (the
record of attempts at row pd_offset, attempt 6; same circuits).

| Figure | Limit | typ | slow | fast | slow and cold | fast and hot 1.14 V |
|---|---|---|---|---|---|---|
| pd_tie_ps, nominal tie (detector part) | pd_offset: -5 to 5 ps (mean +- 3 sigma of 30 samples) | +0.265 | +0.237 | +0.230 | +0.152 | +0.268 |
| offset_ps, pd_offset deck, nominal devices (`--samples 0`) | as above | | | | +0.152 | +0.268 |
| pd_delay_ps, REF to `early`, 1 ps from the tie (worse sign) | none (DR-4: `early` must settle before REF falls, 4 ns after it rises) | 342 | 518 | 221 | 518 | 316 |
| pd_delay_early_ps / pd_delay_late_ps | none | 281 / 342 | 418 / 518 | 182 / 221 | 412 / 518 | 260 / 316 |
| pd_resolves_ps, least skew decided right | none | 0.5 | 0.5 | 0.5 | 0.5 | 0.5 |
| pd_hold_ok, `early` held through REF fall | none (1: held) | 1 | 1 | 1 | 1 | 1 |
| pd_ref_edge_ps / pd_div_edge_ps, 10-90 % at the detector | none (equal edges keep the tie) | 26.2 / 26.3 | 35.1 / 35.2 | 20.1 / 20.0 | 30.2 / 30.4 | 26.7 / 26.3 |
| pd_power_mw | none | 0.154 | 0.135 | 0.177 | 0.133 | 0.152 |

The tie (+0.152 and +0.268 ps) lies within 0.08 ps of the normal corners' +0.230 to +0.265 ps;
REF and DIV edges still agree within 0.4 ps. The decision delay at slow and cold equals slow's
(518 ps), so the delay that the logic's flow times `early` from (DR-4) is not exceeded at either
crossing. Both crossings were run with nominal devices only: the row's mean +- 3 sigma of 30
mismatch samples was not run there.

## Divider chain, dco_buf and clk_buf

Commands: `signoff sim build/dev/xing.toml blocks --corner slow --at temp=-40 -D parts=div_bench` and
`... --corner fast --at temp=110 --at vdd=1.14 -D parts=div_bench`; normal corners, this set:
`signoff sim build/dev/xing.toml blocks --corner slow -D parts=div_bench` (and `--corner fast`); typ
from `signoff sim build/dev/all.toml blocks --corner typ` (all parts; working tree before commit
d78024c, whose changes to these cells were comments only).

| Figure | Limit | typ | slow | fast | slow and cold | fast and hot 1.14 V |
|---|---|---|---|---|---|---|
| div_fmax_ghz (row div_margin) | at least 4.4 GHz (stretch) | 7.148 | 5.395 | 9.790 | **4.494** | 8.012 |
| div_restart_spread_ps (row div_restart) | at most 10 ps | 0.67 | 1.00 | 0.45 | 0.96 | 0.48 |
| div_restart_delay_ns (cycles) | none | 3.81 (15.24) | 4.13 (16.51) | 3.59 (14.37) | 4.11 (16.43) | 3.74 (14.95) |
| clk_duty_pct, clk_buf out at 0.5 pF (the loop's duty_cycle row: 48 to 52 %, stretch) | 48 to 52 % | 50.30 | 50.70 | 50.45 | 50.24 | 51.10 |
| clk_runts, clk_min_pulse_ps | 0 runts | 0, 495 | 0, 497 | 0, 498 | 0, 482 | 0, 499 |
| clk_rise_ps / clk_fall_ps | none | 96 / 99 | 132 / 140 | 70 / 74 | 117 / 125 | 92 / 102 |
| tap4_duty_pct / tap4_lead_ps | none | 45.6 / 499 | 44.0 / 694 | 46.9 / 364 | 44.0 / 683 | 46.4 / 452 |
| buf_duty_pct (dco_buf out, 4.4 GHz) | none | 50.5 | 50.8 | 50.0 | **60.4** | 50.2 |
| buf_rise_ps / buf_fall_ps / buf_swing_v | none | 26.9 / 22.7 / 1.36 | 36.3 / 31.4 / 1.28 | 19.9 / 17.7 / 1.41 | 38.5 / 42.8 / 1.27 | 26.3 / 23.5 / 1.26 |
| div / dco_buf / clk_buf power, mW | none | 0.31 / 1.16 / 1.09 | 0.27 / 0.92 / 0.97 | 0.35 / 1.41 / 1.22 | 0.27 / 0.79 / 0.98 | 0.29 / 1.18 / 1.01 |

Slow and cold is the divider chain's worst case, not slow: at 1.14 V the ss devices switch
slower cold than hot (the threshold's rise outweighs the mobility's gain near this supply), and
the highest frequency the chain divides falls from 5.395 to 4.494 GHz, 2 % above the row's
4.4 GHz and 0.3 GHz above the DCO's top band at that crossing (4.198 GHz at fine 32). There
dco_buf's output duty moves from 50.8 to 60.4 % and its fall time from 31 to 43 ps; which of these
sets the divider's limit was not separated. The fabric clock's duty (50.24 % and 51.10 %) and the
restart spread stay well inside their limits.

## DCO core (dco_core with the coil's pi model and bias_mirror)

### Bench `core` of the DCO core's configuration

Commands: `signoff sim build/dev/xing_core.toml core --corner slow --at temp=-40`,
`... --corner fast --at temp=110 --at vdd=1.14`; normal corners, this set:
`signoff sim build/dev/xing_core.toml core --corner C` for C in typ, slow, fast. The bands are the
ones the bench finds for 3.9, 4.0 and 4.1 GHz at fine 32; each value is the step per unit over
the fine intervals 0-16, 16-32, 32-48, 48-63.

| Figure | Limit | typ | slow | fast | slow and cold | fast and hot 1.14 V |
|---|---|---|---|---|---|---|
| fine_step_khz, least of 12 (row core_fine_step) | 40 to 150 kHz, every value | 83.2 | 70.7 | 76.9 | 97.9 | **46.5** |
| fine_step_khz, greatest of 12 | as above | 119.4 | 98.0 | 119.0 | 131.1 | 91.0 |
| band for 3.9 / 4.0 / 4.1 GHz | none | 82 / 48 / 16 | 77 / 48 / 21 | 86 / 45 / 7 | 73 / 44 / 17 | 95 / 55 / 18 |
| fine range, 3.9 / 4.0 / 4.1 GHz band, MHz | none | 6.26 / 6.46 / 6.38 | 4.87 / 5.25 / 5.30 | 6.64 / 6.60 / 6.15 | 6.67 / 7.32 / 7.60 | 4.74 / 4.58 / 4.15 |

Steps a unit, intervals 0-16, 16-32, 32-48, 48-63 (kHz):

| Band for | typ | slow | fast | slow and cold | fast and hot 1.14 V |
|---|---|---|---|---|---|
| 3.9 GHz | 91.7, 99.4, 104.2, 102.3 | 71.2, 76.7, 80.7, 81.1 | 94.2, 104.5, 111.9, 111.5 | 105.9, 110.2, 109.1, 97.9 | 62.5, 71.5, 80.6, 87.4 |
| 4.0 GHz | 89.4, 99.6, 108.8, 113.4 | 73.1, 80.6, 87.7, 92.5 | 88.0, 100.4, 112.3, 119.0 | 108.8, 116.7, 121.2, 118.0 | 56.1, 66.5, 78.7, 91.0 |
| 4.1 GHz | 83.2, 95.3, 108.2, 119.4 | 70.7, 79.7, 89.2, 98.0 | 76.9, 90.5, 105.5, 118.6 | 107.1, 117.9, 127.0, 131.1 | 46.5, 57.6, 71.8, 89.1 |

### Part dco_tune and part stress of the blocks bench

The stress part reads the bands in use from dco_tune in the same run, so both ran together:
`signoff sim build/dev/xing.toml blocks --corner slow --at temp=-40 -D parts=dco_tune,stress` and
`... --corner fast --at temp=110 --at vdd=1.14 -D parts=dco_tune,stress`. Normal corners, from
other private configurations listing the same ten cells, on the same circuits (working tree,
uncommitted): typ `signoff sim build/dev/all.toml blocks --corner typ` (before d78024c, which
changed no device of the DCO), slow
`signoff sim build/dev/tune.toml blocks --corner slow -D parts=dco_tune` (at 9faa1cd), fast
`signoff sim build/dev/tank.toml blocks --corner fast -D parts=dco_tune,stress` (at 1f939a8). The
stress part was not run at typ or slow.

| Figure | Limit | typ | slow | fast | slow and cold | fast and hot 1.14 V |
|---|---|---|---|---|---|---|
| cover_low_ghz | at most 3.9 | 3.8918 | 3.8925 | 3.8930 | 3.8903 | 3.8931 |
| cover_high_ghz | at least 4.1 | 4.1095 | 4.1108 | 4.1095 | 4.1103 | 4.1088 |
| band_overlap_min_mhz | at least 0 | 3.35 | 1.46 | 3.70 | 3.28 | 1.60 |
| fine_step_min_khz | at least 40 | 82.6 | 68.5 | 76.7 | 82.2 | **46.5** |
| fine_step_max_khz | at most 150 | 124.3 | 102.6 | 123.6 | 130.9 | 98.7 |
| fine_over_coarse | at least 1.2 | 1.93 | 1.23 | 2.34 | 1.71 | 1.57 |
| coarse_step_max_mhz | none | 3.27 | 3.89 | 2.74 | 3.83 | 2.79 |
| bands_in_use | none | 69 | 57 | 81 | 59 | 80 |
| dco_amp_vpk (differential) / dco_tail_v | none | 1.044 / 0.529 | 0.920 / 0.437 | 1.118 / 0.603 | 0.976 / 0.435 | 1.039 / 0.505 |
| vpk_pair_g_v / vpk_pair_gd_v | none in the limits (datasheet) | | | 1.822 / 1.151 | 1.630 / 1.028 | 1.682 / 1.089 |
| vpk_pair_gs_v = vpk_pair_ds_v | kit: Vds at most 1.5 V | | | 1.241 | 1.172 | 1.202 |
| vpk_cfix_g_v = vpk_cfix_gd_v | none in the limits (datasheet) | | | 1.822 | 1.630 | 1.682 |
| vpk_fine_g_v / vpk_fine_gd_v | none in the limits (datasheet) | | | 1.267 / 0.711 | 1.151 / 0.780 | 1.147 / 0.667 |

Fast and hot at 1.14 V is the fine tuning's worst case: with the tail at 0.50 V (0.60 V at fast)
the fine range shrinks (4.4 to 4.9 MHz over dco_tune's bands in use, 4.1 to 4.7 MHz in the core
bench's three bands) and the steps grow more unequal over the code; the smallest step is 46.5 kHz,
16 % above the 40 kHz row (dco_tune's local steps at the ends of the bands in use: 46.50; the core
bench's 0-16 interval of the 4.1 GHz band: 46.48), and the fine range still spans 1.57 of the
largest coarse step. Slow and cold is the other way: steps of 82.2 to 130.9 kHz in dco_tune and up
to 131.1 kHz in the core bench, 13 % under the 150 kHz row.

The peak voltages at both crossings lie under the fast corner's, which has the larger amplitude at
1.26 V, except the fine units' gate-drain peak at slow and cold (0.780 V against 0.711 V). The fixed MOS capacitors' oxide peak, 1.630 V (slow and cold) and 1.682 V (fast and hot),
lies between slow's 1.61 V and fast's 1.82 V, all over the 1.5 V that the kit's sg13_lv model files
state: the case stands open in the design review table (R3-1) and the crossings add none to it.
The pair's drain-source peak (1.17 and 1.20 V) stays under 1.5 V.

## Whole loop at slow and cold (bench loop)

The whole loop deck at slow process, -40 C and 1.14 V (DR-27): without a DC path on the TSPC
stages' dynamic nodes its operating point failed before the first time point. Every deck that
holds the divider (the loop's and div_bench's; the detector's decks hold div_drv alone, static
inverters) now carries `.option rshunt=1e11`, 10 pA a volt on every node. The loop's first preset
deck (band 56, fine 16) at this crossing, 20 ps of transient by hand with `ngspice -b`: without a
shunt, and with 1e14 ohm, its operating point fails as DR-27 says (gmin and source stepping,
singular matrix at a node of xpll.xdiv.xd3, then at iref); with 1e12 or 1e11 ohm it converges by
dynamic gmin stepping. 1e12 hung the fast corner's operating point (design failures), so the
benches take 1e11, which converges at typ, slow, fast and this crossing.

The loop bench at this crossing, outside CI, in form ci (the two-run form: presets and the
detector's tie on transistors, the behavioural settling run of both signs, the transistor loop
from the worse sign): `signoff sim signoff/pll.toml loop --corner slow --at temp=-40 --at vdd=1.14`
(run folder `slow_temp_-40.0_vdd_1.14`), at commit 7ac6739 (1e11 ohm, BENCH_JOBS=2) and, before
it, at commit 707e436 (1e12 ohm, the 13-cycle tie sweep, BENCH_JOBS=1).

| Figure | Limit | 7ac6739 (1e11) | 707e436 (1e12) |
|---|---|---|---|
| lock_cycles (transistors, -20 ps, the sign the settling run found worse) | at most 40 | 21 | 21 |
| Settling run: lock +20 / -20 ps (cycles) | none | 19 / 21 | 19 / 21 |
| Initial error of the transistor run (ps); final mean; pk-pk over the last 16 | none | -20.66; +0.39; 0.42 | -20.63; +0.39; 0.40 |
| preset_residual_units (band 51, fine 38; 5 preset runs) | at most 0.5 | 0.323 | 0.166 |
| Fine gain at band 56 (kHz/unit); mean coarse step, bands 48..56 (MHz/LSB) | none | 121.4; -3.52 | 124.4; -3.53 |
| Detector tie in the loop deck (ps); the settling run's stand-in tie | none | +0.28 +- 0.53; +1.09 | +0.13 +- 0.52; +0.82 |
| ref_buf delay; tank to DIV (ps) | none | 206.1; 1269.0 | 206.2; 1269.0 |
| step_error_pct (model, -20 ps), code_match | at most 20; 1 | 4.24; 1 | 2.43; 1 |
| power_mw (typ row only) | at most 35 at typ | 6.67 | 6.67 |
| duty_pct | 48 to 52 (stretch) | 50.32 | 50.32 |
| cpu_minutes: presets, tie run, settling run, transistor loop | none | 21.4: 4.06, 1.86, 3.63, 11.83 | 23.7: 3.91, 2.84, 3.61, 13.33 |

Every loop row is met at this crossing; nothing needed mending. The fine code settles at 38, the
preset, from cycle 53. The open-loop preset runs at this crossing read each DIV period 290 to
340 ppm longer than the one before it at 20 ns (at typ about 1 ppm): the DCO is still starting
when the presets are timed, so the operating point it starts from moves them, and the two shunts
read band 56 at fine 16 111 kHz apart (3.979822 and 3.979711 GHz) and the preset's residual
0.323 and 0.166 unit. At typ the same decks differ by 1 kHz. A longer open-loop settling at
cold would take that out of the presets (not run).

Both runs above are of the tank before its repair (MOS fixed capacitance on the tank, PMOS ties
to the tank nodes, 3.2 mA tail). The repaired core (series fixed capacitance with its decoupled
bias, the coarse bank's ties on each bit's followers, the latch on cclk, 2.5 mA tail) at this
crossing, same command and form, at commit f447ebf (BENCH_JOBS=1):

| Figure | Limit | f447ebf (repaired core) |
|---|---|---|
| lock_cycles (transistors, -20 ps, the sign the settling run found worse) | at most 40 | 19 |
| Settling run: lock +20 / -20 ps (cycles) | none | 18 / 21 |
| Initial error of the transistor run (ps); final mean | none | -19.80; +0.47 |
| preset_residual_units (band 32, fine 33; 7 preset runs) | at most 0.5 | 0.264 |
| Fine gain at band 56 (kHz/unit); mean coarse step (MHz/LSB) | none | 125.3; -3.35 |
| Detector tie in the loop deck (ps); the settling run's stand-in tie | none | +0.33; +1.81 |
| ref_buf delay; tank to DIV (ps) | none | 207.0; 1276.6 |
| step_error_pct (model, -20 ps), code_match | at most 20; 1 | 4.80; 1 |
| power_mw; duty_pct | at most 35; 48 to 52 | 6.97; 50.33 |
| cpu_minutes (presets 6.00, tie run 2.22, settling run 3.56) | none | 25.3 |

Every loop row is met at this crossing on the repaired core. Its open-loop presets read period
drifts of -232 to -255 ppm between segments (the fixed capacitance's bias still settling after
the start, tau 20 to 28 ns), which the preset's residual of 0.264 unit carries.

## Cost

CPU-minutes (user plus system of signoff and its ngspice runs, `/usr/bin/time`) a crossing, slow
and cold / fast and hot: detector part 0.47 / 0.54; pd_offset `--samples 0` 0.11 / 0.10;
div_bench 5.44 / 4.39; core 2.71 / 2.89; dco_tune with stress 18.94 / 24.86. The shortest benches
without dco_tune: about 8.7 / 7.9 CPU-minutes a crossing.
