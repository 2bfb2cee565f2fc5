# The loop on the drawn DCO core: figures

Every bench simulates the drawn core's extraction (`make extract`: layout, LVS, Magic's extraction
with capacitance only, merged and named; 2568 devices, 1471 wiring capacitors, 207 nodes; 328
instances simulated). The other leaf cells are schematics.

Run: `bash .ci/run` on a clean clone of 9f65a47 (HOME empty, 8 cores), stopped by hand after
36 minutes: its blocks part band_switch had failed at typ and slow ('Timestep too small' at the
run's stop; mended after it, tb/band_switch.py STOP_PAST), so that run's blocks rows that follow
band_switch (model_part, noise_budget: cold_start, model_asserts) were not measured, and its fast
blocks run, its pd_offset, logic and faults and signoff/dco_core.toml were not finished. What it
measured:

| figure | typ | slow | fast |
|---|---|---|---|
| loop: lock_cycles | 21 | 23 | 23 |
| loop: step_error_pct | 2.46 | 2.64 | 2.24 |
| loop: code_match | 1 | 1 | 1 |
| loop: preset_residual_units | 0.300 | 0.188 | 0.418 |
| loop: power_mw | 8.08 | 7.06 | 9.24 |
| loop: duty_pct | 50.40 | 50.76 | 50.48 |
| loop: the detector's tie, ps (transistors; stand-in) | +0.24; +0.73 | -0.27; -0.43 | +0.36; +0.41 |
| loop: CPU-minutes (presets, tie, settling, transistor loop) | 20.9 | 22.0 | 25.1 |
| blocks: cover_low / cover_high, GHz | 3.8923 / 4.1102 | 3.8918 / 4.1017 | (dco_tune of 2e3be16: 3.9403 / 4.1105) |
| blocks: range_bottom / range_top, GHz | 3.8560 / 4.1317 | 3.7662 / 4.1017 | (3.9403 / 4.1574) |
| blocks: band_overlap_min, MHz | 3.88 | 1.29 | (4.78) |
| blocks: fine_step_min / max, kHz | 50.2 / 152.5 | 43.3 / 98.9 | (61.2 / 141.4) |
| blocks: fine_over_coarse | 2.41 | 1.278 | (3.50) |
| blocks: fine_gain_khz (oscillator gain a fine unit, band nearest 4.0 GHz) | 121.0 | 80.0 | (113.0) |
| blocks: ceff_step_af (unit_ceff) | 47.9 | 31.4 | (45.1) |
| blocks: desens_factor | 56.2 | 79.1 | (65.4) |
| blocks: pn_1mhz_dbc | -117.16 | -114.68 | |
| blocks: jitter_ps | 0.326 | | |
| blocks: div_fmax_ghz, div_restart_spread_ps | 7.15, 0.66 | 5.37, 1.00 | |
| blocks: pd_delay_ps | 342.2 | 517.3 | |
| blocks: dco_tune CPU-minutes | 19.1 | 15.9 | over 33 (its bands run twice, extended) |

The fast corner's tuning figures in brackets are from `BENCH_JOBS=2 signoff sim signoff/pll.toml
blocks --corner fast --samples 0 -D parts=dco_tune` at 2e3be16 (the same core).

From the run of 88e01cf before it (the same core; its loop stopped at the settling run's
calibration, mended at 550c46d): model_assert_failures 1 at typ and at slow (the ramp scenario's
handover, 21.63 and 24.52 ps against 5), cold_start_us 86.1 (typ) and 84.6 (slow).

The band switch 63 to 64 through the core's latch (DR-30) on the extracted core, after the stop
was mended: `BENCH_JOBS=1 signoff sim signoff/pll.toml blocks --corner C --samples 0 -D
parts=band_switch` at the commit that mends it (STOP_PAST in tb/band_switch.py), one corner a run:

| figure | typ | slow | fast |
|---|---|---|---|
| bsw_phase_step_ps (given to the model) | 8.28 | 11.08 | 5.98 |
| bsw_f63_ghz, bsw_f64_ghz | 3.98547, 3.98469 | 3.92351, 3.92228 | 4.04369, 4.04321 |
| the 63/64 step, MHz (the mean step: 2.10, 2.70, 1.59 at 2e3be16) | 0.78 | 1.23 | 0.48 |
| bsw_gate_delay_ps, bsw_skew_ps | 252, 79.5 | 362, 115.0 | 181, 56.1 |
| bsw_settle_ns, bsw_node_settle_ns | 6, 4.5 | 7, 6.8 | 5, 3.3 |
| CPU-minutes | 1.00 | 0.96 | 1.00 |

The 63/64 carry steps 0.30 to 0.46 of the mean step: bit 6's units switch less than bits 0 to 5
together plus one (their row joins, LR-3), which the model's ramp handover sees (model_asserts).

The blocks bench whole at typ and slow on a clean clone of f855759 (after both mends):
`make netlist; make extract; BENCH_JOBS=4 signoff sim signoff/pll.toml blocks --corner C --samples 0`,
typ and slow at once. Every part ran; rows missed: fine_step_max at typ (152.482 kHz) and
model_asserts at typ and slow (1 each: the ramp scenario's handover 22.36 ps at typ, 25.53 ps at
slow, against 5), besides dj_supply (not built). Other figures:

| figure | typ | slow |
|---|---|---|
| cold_start_us | 85.94 | 87.07 |
| pn_1mhz_dbc | -117.158 | -114.681 |
| jitter_ps | 0.326 | 0.276 |
| CPU-minutes: dco_tune, band_switch, phase_noise | 17.3, 0.94, (not read) | 15.0, 0.90, 10.2 |

The fast corner's whole blocks run on the final code was not made.

## The whole CI on the extracted core

`HOME= CI=true bash .ci/run` on a clean clone of ad7c7ae (8 cores): 6 passed, 0 failed, 182.9
CPU-minutes of make check; `signoff run signoff/pll.toml` SIGNOFF OPEN (faults 2 of 2 passed),
`signoff run signoff/dco_core.toml` SIGNOFF OPEN (drc, lvs, pex, faults 2 of 2 passed;
core_fine_step pending). Every figure of this table is from that run (signoff's run folders).

| figure | typ | slow | fast |
|---|---|---|---|
| cover_low / cover_high, GHz | 3.8904 / 4.1125 | 3.8918 / 4.1017 | 3.9403 / 4.1105 |
| range_bottom / range_top, GHz | 3.8560 / 4.1317 | 3.7662 / 4.1017 | 3.9403 / 4.1574 |
| band_overlap_min, MHz | 3.88 | 1.29 | 4.78 |
| fine_step_max, kHz | 152.5 | 98.9 | 141.4 |
| fine_over_coarse | 2.41 | 1.278 | 3.50 |
| fine_gain_khz (oscillator gain a fine unit) | 121.0 | 80.0 | 113.0 |
| ceff_step_af (unit_ceff), desens_factor | 47.9, 56.2 | 31.4, 79.1 | 45.1, 65.4 |
| bands_in_use | 98 | 74 | 101 |
| bsw_phase_step_ps, bsw_skew_ps | 8.28, 79.5 | 11.08, 115.0 | 5.98, 56.1 |
| pn_1mhz_dbc, jitter_ps | -117.16, 0.326 | -114.68, 0.276 | -119.48, 0.311 |
| cold_start_us (model) | 86.14 | 84.62 | 81.97 |
| model_handover_hit_ps (ramp; at most 5) | 22.37 | 25.53 | 17.32 |
| loop: lock_cycles, step_error_pct, preset_residual | 21, 2.46, 0.300 | 23, 2.64, 0.188 | 23, 2.24, 0.418 |
| blocks / loop CPU-minutes | 35.4 / 19.2 | 31.8 / 20.6 | 36.4 / 22.8 |

Missed (each in signoff/pending with its attempts): cover_low at fast, fine_step_max at typ,
model_asserts at every corner (the ramp's handover hit), core_fine_step; dj_supply and the flow
rows are not built yet.
