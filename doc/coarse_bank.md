# Coarse bank: switch-node bias, latch and drivers

The DCO's 7-bit cap_cmim bank after DR-16 (stress), DR-19 (drivers) and DR-30 (one latch), as in
`xschem/dco_core.sch`: the cells and ties of commit f584a75 with a two-stage latch a bit. Figures
of the bank as it stands from `signoff sim signoff/pll.toml blocks --corner C --samples 0 -D
parts=dco_tune,band_switch,stress` at commit 19bd40e, C = typ, slow, fast (BENCH_JOBS=1), and the
plot `doc/plots/band_switch.png` from those runs; those of the first latch from the same command
with the parts div_bench, detector, dco_temp, model_part added, at commit f584a75 (BENCH_JOBS=2).

## The circuit

- Cell (m = 2^k a bit): cap_cmim 1.74u x 1.74u from each tank node to a switch node, series NMOS
  5u between the switch nodes, two 0.3u shunts to vss. The series switch is 5u (was 2u) because
  its junctions now set the off capacitance that the old ties' gate capacitance had set (doc
  failures); its on resistance is 0.4 of the old.
- Bias of an off cell's switch nodes: a PMOS tie (0.3u/0.13u; 1u until its gate capacitance was
  found to move the bank's top with the MOS corner, doc/crossings.md; gate on the bit's driven line, bulk on
  its source) from each switch node to tpp (tpn), the output of a source follower (8u/0.13u, gate
  on outp, drain vdd_dco, a 200 uA sink of 4 tail fingers). tpp carries its tank node's swing about
  one VGS under vdd_dco (0.56 V slow, 0.65 V typ, 0.75 V fast), so an off switch node sits there
  with the swing the cell divides off, and the tie between two nodes that swing together costs
  almost no Q. An on cell's tie is off (gate at vdd, source on tpp, drain at 0 V).
- Why not resistors to a mid-rail bias: an off switch node carries its cell's divided swing (about
  0.8 of the tank's), so a resistor R from it to an AC ground loads the tank by k^2/R a unit while
  the node settles with R C: their product, about k^2 C = 4 fF a unit, is fixed. A 3 % loss at band
  0 asks R of about 0.75 Mohm a unit, a 5 ns settling (about 35 ns within 3 kHz), and a 0.75 Mohm
  rhigh is about 280 um long, a distributed RC at 4 GHz whose input is about 47 kohm of loss in
  any case (the kit's 90 aF/um2 and 25 aF/um to the substrate). Estimates from the kit's model
  parameters, not simulated.
- One latch on one edge (cclk, transparent while high), two stages a bit: a clocked inverter
  (NMOS stack 0.5u, PMOS stack 0.8u, coarseK on gates only) into the dynamic node cxK, then one
  inverter (1u/2u) onto the bit's switch gates cgK, every device of bit k at m = 2^k, so every
  bit has the same two stages at the same fan-out and nothing is shared but ck/ckb (one buffer
  pair, 6u/12u into ckb, 8u/16u into ck: rising and falling lines within 5 ps in a scratch deck).
  No keeper: over 4 ns of REF low cxK moves at most 25 mV at slow or fast, 110 C, with the input
  stepping meanwhile (leakage and the input device's overlap), and stays within 70 mV of its rail
  (the clock's feed-through); its line stays at the rail (scratch deck of the latch and the bank's
  gates).
  The logic's outputs see 2^k unit gates (bit 6: 83 um, about 0.1 pF), with all of REF low to
  settle. pll_top drives cclk from its own ref_buf copy on ref_in (the detector's REF load
  unchanged, DR-29). The logic launches coarse on REF fall; the latch passes all seven bits at
  REF rise. 282 MOS instances in the core (364 with the first latch, 232 before any).

## Figures of the two-stage latch (commit 19bd40e)

| | typ | slow | fast |
|---|---|---|---|
| cover_low / cover_high (GHz) | 3.8914 / 4.1104 | 3.8924 / 4.1106 | 3.8935 / 4.1070 |
| band_overlap_min (MHz) | 2.450 | 1.471 | 1.544 |
| fine_step_min / max (kHz) | 67.47 / 111.44 | 64.44 / 99.33 | 44.26 / 96.65 |
| fine_over_coarse | 1.734 | 1.258 | 1.561 |
| coarse_step_max (MHz) | 3.176 | 3.681 | 2.731 |
| band_top / band_bottom (GHz) | 4.1695 / 3.8195 | 4.1961 / 3.7811 | 4.1436 / 3.8479 |
| bands_in_use | 71 | 61 | 83 |
| dco_amp_vpk (V) / dco_power_mw | 1.118 / 5.276 | 0.976 / 4.869 | 1.235 / 5.692 |
| bsw_phase_step_ps | 0.249 | -0.536 | -0.138 |
| bsw_delay_ps | 349 | -643 | -227 |
| bsw_gate_delay_ps / bsw_skew_ps | 206.1 / 6.9 | 292.9 / 13.6 | 151.3 / 5.0 |
| bsw_settle_ns / bsw_node_settle_ns | 6.50 / 2.84 | 6.00 / 4.83 | 5.75 / 3.11 |
| bsw_node_v | 0.651 | 0.556 | 0.747 |
| vpk_bank_max_v / bank_margin_v | 1.211 / 0.289 | 1.153 / 0.347 | 1.267 / 0.233 |
| vpk_sw_off_gd_v / vpk_sw_off_ds_v | 0.904 / 0.518 | 0.787 / 0.482 | 1.016 / 0.537 |
| vpk_tie_on_ds_v | 0.911 | 0.796 | 1.022 |
| vfwd_bank_max_v / vfwd_sw_off_v | 0.134 / -0.385 | 0.126 / -0.306 | 0.100 / -0.479 |
| CPU-minutes: dco_tune / band_switch / stress | 11.35 / 0.59 / 0.42 | 11.84 / 0.57 / 0.43 | 13.36 / 0.60 / 0.43 |

The cells and ties are those of f584a75, so the tuning rows and the stress figures read as they
did there (to the last digit in most rows). The fine step at the lowest band in use at fast is
still 44.26 kHz at its low end, against the row's 40 kHz (the tank's larger swing at fast, an
open point below). Every coarse-bank device stays at least 0.23 V (fast) under the kit's 1.5 V.

The switch (band 63 to 64 at fine 32) comes within 3 kHz 5.75 to 6.5 ns after the latch edge and
bit 5's switch node within 1 mV in 2.8 to 4.8 ns. Its phase step is +0.25 ps (typ), -0.54 ps
(slow) and -0.14 ps (fast), its effective delay +349, -643 and -227 ps (the first latch: -928,
-1180, -1541 ps): the lines leave the edge 151 to 293 ps after cclk (bit 6) and within 5.0 to
13.6 ps of each other. The model's built-in coarse_delay_ps (-930 ps) is the first latch's
figure; parameter files generated from a blocks run carry this one.

tb/model_quick.py at typ (BENCH_JOBS=1, commit 6d875e2, the netlist of 19bd40e): code 127 reads
3.8195 GHz where the bits' sum gives 3.8013, 18.17 MHz off (limit 2.76 MHz): FAILED on the clean
tree, as at f584a75 (its cold starts 76.7 us at most, no assertion failing; 2.57 CPU-minutes).
With the bit-5 patch on a copy: FAILED (33 assertions, cold start 220 us, and the same
superposition error, 16.2 MHz), so the fault is caught only together with the clean tree's
failure.

CPU: dco_tune 11.35 (typ), 11.84 (slow) and 13.36 (fast) CPU-minutes, where the first latch took
18.2, 19.7 and 22.7 and the core before any latch 9 to 11; band_switch 0.6 and stress 0.4 a
corner. A bare 8 ns DCO transient at typ (4 ps, trap, 30 fF loads, band 64 at fine 32) takes 7.50
to 7.78 CPU-s beside 6.15 to 6.42 for the core of d5d24da in the same runs: 1.19 to 1.22 times
(scratch decks, the two run side by side three times).

## Figures of the first latch (commit f584a75)

| | typ | slow | fast |
|---|---|---|---|
| cover_low / cover_high (GHz) | 3.8914 / 4.1104 | 3.8924 / 4.1106 | 3.8935 / 4.1070 |
| band_overlap_min (MHz) | 2.452 | 1.469 | 1.545 |
| fine_step_min / max (kHz) | 67.48 / 111.44 | 64.54 / 99.36 | 44.26 / 96.65 |
| fine_over_coarse | 1.733 | 1.257 | 1.560 |
| coarse steps at fine 0, bands measured (MHz) | 2.54 to 3.20 | 3.05 to 3.71 | 2.10 to 2.75 |
| band 0 / band 127 at fine 32 (GHz) | 4.1695 / 3.8195 | 4.1961 / 3.7811 | 4.1436 / 3.8479 |
| bands in use | 21..91 | 25..85 | 16..98 |
| dco_amp_vpk (V, differential, band nearest 4.0 GHz) | 1.118 | 0.976 | 1.235 |
| dco_power_mw | 5.28 | 4.87 | 5.68 |
| bsw_phase_step_ps | -0.663 | -0.983 | -0.943 |
| bsw_delay_ps (effective, after REF rise) | -928 | -1180 | -1541 |
| bsw_gate_delay_ps (latch edge to bit 6's line) | 320 | 453 | 236 |
| bsw_skew_ps (seven lines at vdd/2) | 9.0 | 15.7 | 6.5 |
| bsw_settle_ns (within 3 kHz) / bsw_node_settle_ns (1 mV) | 6.5 / 2.84 | 6.25 / 5.09 | 6.0 / 2.86 |
| bsw_node_v (off switch node's level) | 0.651 | 0.556 | 0.747 |
| vpk_bank_max_v / bank_margin_v (rating 1.5 V) | 1.211 / 0.289 | 1.153 / 0.347 | 1.267 / 0.233 |
| vpk_sw_off_gd_v, vpk_sw_off_ds_v | 0.904, 0.518 | 0.787, 0.482 | 1.016, 0.537 |
| vpk_tie_on_ds_v | 0.911 | 0.796 | 1.022 |
| vfwd_bank_max_v (largest forward bias of a bank junction) | 0.135 | 0.126 | 0.100 |
| vfwd_sw_off_v (off switch nodes against the substrate) | -0.385 | -0.306 | -0.479 |
| model_handover_hit_ps (noise at the budget's limits) | 6.13 (1 assertion) | 2.49 | 2.50 |
| cold_start_us | 86.5 | 89.3 | 87.5 |
| dco_tune CPU-minutes | 18.2 | 19.7 | 22.7 |

The coarse step is monotonic at every corner over the bands measured (no step under 2.1 MHz at
either fine end) and model_nonmono_bands is 0. The largest forward bias is the tie's drain (the
switch node) against its bulk (tpp) by 0.10 to 0.14 V at the peaks, far under a junction's
turn-on; an off switch's nodes stay 0.31 V (slow) to 0.48 V (fast) above the substrate; every
coarse-bank device stays at least 0.23 V under the kit's 1.5 V. The highest voltage on the bank
is the on switch's gate at vdd against its grounded nodes.

The switch (band 63 to 64 at fine 32) comes within 3 kHz 6 to 6.5 ns after the latch edge, and
bit 5's switch node within 1 mV in 2.8 to 5.1 ns; the band search waits 64 ns. Most of its
phase step is not the bits' skew (6.5 to 15.7 ps, 0.1 to 0.3 ps of phase at a 63-LSB swing) but
the turned-off units' switch nodes, which start 0.15 to 0.25 V under vss (the switches' channel
charge) and hold more capacitance until the ties raise them.

## What changed elsewhere, and open points

- The tank swings more: band 0 at fast peaks at 1.93 V on a tank node (1.82 before; scratch
  transients at fine 32), and vpk_cfix_gd_v reads 1.91 V at fast (R3-1): the lower-loss bank, the
  wider series switch and the followers' input (a source follower with a capacitive load shows a
  negative input conductance) all add to the amplitude. With it the fine step at the lowest band
  in use at fast fell to 44.3 kHz at its low end (the row is 40).
- CPU: the two-stage latch takes the core to 282 MOS instances (364 with the first latch, 232
  before any), and a bare 8 ns DCO transient at typ costs 1.19 to 1.22 times the old core's;
  dco_tune at typ 11.35 CPU-minutes (the first latch 18.2; 9 to 11 before). Each instance costs about the same
  (the Newton iterations do not change), so the latch's 46 instances are most of the remaining
  excess; the cells, ties and followers alone cost about what the old cells did.
- The tuning sweep's settle times (dco_tune SETTLE_AT) are still those of the old bank; the 63 to
  64 switch settles within the off times they hold.
- The model takes the coarse code at REF rise plus bsw_delay_ps (2.5 to 3.1 ns after the fine
  lines). Its ramp assertion (a handover's hit <= 5 ps) failed at typ in the run above, whose noise
  is the budget's limits (DCO -108 dBc/Hz; phase_noise was not in the run): 6.13 ps. With the
  noise levels of model/params/typ.txt it held, and the latch's timing moved the worst hit by
  about 0.3 ps on average (doc/attempts/model_asserts.md).
- The bank is less additive than before: tb/model_quick.py reads code 127 18.2 MHz from the
  bits' superposition at typ (limit one mean coarse step, 2.76 MHz), so that command, and with it
  the planted fault dco_coarse_bit5_half, fails on the clean tree. Weak ties (0.3u/0.5u, the
  series switch 6u) fix that (0.55 MHz; the fault then fails it with 42 assertions and a 220 us
  cold start) but cost the band switch a phase step of -14.3 ps at typ and -26.7 ps at slow
  (table below; doc failures): the ties must stay strong and tpp must swing as the cells' switch
  nodes do before the bank is additive.

## The weak-tie trial (commit a927884)

`signoff sim signoff/pll.toml blocks --corner C --samples 0 -D parts=dco_tune,band_switch,stress`
at commit a927884 (ties 0.3u/0.5u, series switch 6u, the first two-stage latch's clock buffers;
dco_tune's off settle times measured for those ties, band_switch reading band 64 40 to 52 ns after
the edge and the settling to 10 kHz), BENCH_JOBS=1; the fast run was stopped. model_quick at typ on
the same netlist: code 127 0.55 MHz from the bits' sum, passed (cold start 76.9 us at most, 2.95
CPU-minutes); with the bit-5 patch on a copy, FAILED (42 assertions, 220 us).

| | typ | slow |
|---|---|---|
| cover_low / cover_high (GHz) | 3.8932 / 4.1095 | 3.8917 / 4.1086 |
| band_overlap_min (MHz) | 2.824 | 1.448 |
| fine_step_min / max (kHz) | 70.91 / 110.50 | 50.82 / 80.95 |
| fine_over_coarse | 1.837 | 1.292 |
| coarse_step_max (MHz) | 2.880 | 3.402 |
| band_top / band_bottom (GHz) | 4.1534 / 3.8194 | 4.1760 / 3.7811 |
| bands_in_use | 77 | 64 |
| dco_amp_vpk (V) / dco_power_mw | 1.084 / 5.304 | 0.964 / 4.854 |
| bsw_phase_step_ps | -14.311 | -26.694 |
| bsw_delay_ps | -21668 | -34074 |
| bsw_gate_delay_ps / bsw_skew_ps | 281.2 / 62.1 | 400.0 / 91.5 |
| bsw_settle_ns / bsw_node_settle_ns | 9.25 / 9.14 | 16.75 / 16.99 |
| bsw_node_v | 0.692 | 0.591 |
| vpk_bank_max_v / bank_margin_v | 1.210 / 0.290 | 1.151 / 0.349 |
| vpk_sw_off_gd_v / vpk_sw_off_ds_v | 0.924 / 0.479 | 0.812 / 0.456 |
| vpk_tie_on_ds_v | 0.928 | 0.802 |
| vfwd_bank_max_v / vfwd_sw_off_v | 0.188 / -0.446 | 0.157 / -0.355 |
| CPU-minutes: dco_tune / band_switch / stress | 15.09 / 1.13 / 0.44 | 19.29 / 1.15 / 0.52 |
