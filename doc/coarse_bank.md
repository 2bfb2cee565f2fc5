# Coarse bank: switch-node bias, latch and drivers

The DCO's 7-bit cap_cmim bank after DR-16 (stress), DR-19 (drivers) and DR-30 (one latch), as in
`xschem/dco_core.sch`. Figures from `signoff sim signoff/pll.toml blocks --corner C --samples 0 -D
parts=dco_tune,band_switch,stress,div_bench,detector,dco_temp,model_part` at commit f584a75, C =
typ, slow, fast (BENCH_JOBS=2); the plot `doc/plots/band_switch.png` from the same runs.

## The circuit

- Cell (m = 2^k a bit): cap_cmim 1.78u x 1.78u from each tank node to a switch node, series NMOS
  5u between the switch nodes, two 0.3u shunts to vss. The series switch is 5u (was 2u) because
  its junctions now set the off capacitance that the old ties' gate capacitance had set (doc
  failures); its on resistance is 0.4 of the old.
- Bias of an off cell's switch nodes: a PMOS tie (1u/0.13u, gate on the bit's driven line, bulk on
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
- One latch on one edge (cclk, transparent while high): a clocked inverter (coarseK on gates
  only), the storage node cxK read by the drivers, a clocked keeper. pll_top drives cclk from its
  own ref_buf copy on ref_in (the detector's REF load unchanged, DR-29). The logic launches coarse
  on REF fall; the latch passes all seven bits together at REF rise.
- Drivers of equal depth: D1 (5u/10u, the same in every bit) into a node loaded by 64 D2 units in
  every bit (2^k real, the rest dummies), then D2 (0.3u/0.6u) and D3 (1u/2u) scaled by 2^k with
  the bit's 7.6 um of switch gate a unit: every stage of every bit has the same fan-out.

## Figures (commit f584a75)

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
- The bigger core costs CPU: 364 MOS instances where there were 232, and dco_tune's 18 to 23
  CPU-minutes a corner where it took 9 to 11; every deck that holds the core pays in proportion.
- The tuning sweep's settle times (dco_tune SETTLE_AT) were measured on the old bank and not again;
  the 63 to 64 switch settles within the off times they hold (6.0 to 6.5 ns here against 7.4 to
  8.5 ns there for 63 units off).
- The model takes the coarse code at REF rise plus bsw_delay_ps (2.5 to 3.1 ns after the fine
  lines). Its ramp assertion (a handover's hit <= 5 ps) failed at typ in the run above, whose noise
  is the budget's limits (DCO -108 dBc/Hz; phase_noise was not in the run): 6.13 ps. With the
  noise levels of model/params/typ.txt it held, and the latch's timing moved the worst hit by
  about 0.3 ps on average (doc/attempts/model_asserts.md).
- The bank is less additive than before: tb/model_quick.py reads code 127 18.2 MHz from the
  bits' superposition at typ (limit one mean coarse step, 2.76 MHz), so that command, and with it
  the planted fault dco_coarse_bit5_half, fails on the clean tree (doc failures: the strong ties
  make an off cell's capacitance depend on how many cells are off; the variants tried).
