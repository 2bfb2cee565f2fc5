# model_asserts: the ramp's handover hit with the coarse code at REF rise

The model's ramp scenario asserts a phase hit of at most 5 ps a band handover. Since the core's
latch, the model takes a coarse change half a REF period after the logic's REF fall plus
band_switch's effective delay (bsw_delay_ps), while the fine lines act at REF fall.

1. `signoff sim signoff/pll.toml blocks --corner C --samples 0 -D
   parts=dco_tune,band_switch,stress,div_bench,detector,dco_temp,model_part` at commit f584a75
   (phase_noise not in the run, so the model's noise is the budget's limits, noise_src 0: DCO
   -108 dBc/Hz at 1 MHz): model_handover_hit_ps 6.13 at typ (5 handovers, one assertion failed),
   2.49 at slow, 2.50 at fast; coarse delays -928, -1180, -1541 ps.
2. The same typ run's compiled model and parameter file, the ramp alone (seed 12, its 102066
   cycles) at other coarse delays (plusarg coarse_delay): 4.17 ps with the coarse taken at REF
   fall (delay -3999 ps), 2.99 at -3000, 3.49 at -2000, 3.16 at -928, 3.67 at -900, 3.28 at -950,
   3.89 at -1100, 2.76 at -700, 6.10 at -500, and 6.13 at the run's -928.46: the figure scatters by
   3 ps over delays 0.5 ns apart, so one seed's worst hit says little about the timing.
3. As 2 with the noise levels of model/params/typ.txt (dco_l1m -118.02, dco_flc 2016700, ref_jit
   0.450158, pd_jit 0.128636), seeds 12 to 15: at the run's delay (-928.46) 3.59, 3.01, 2.72,
   2.65 ps; with the coarse at REF fall (-3999) 3.34, 2.32, 2.61, 2.34 ps. The REF-rise landing
   adds about 0.35 ps to the worst hit on average; the assertion holds there.
Open: a full blocks run (phase_noise in it, noise_src 1) at every corner has not been made on the
new bank; the ramp's hit is a noisy statistic with about 1.5 ps of margin at typ.

## On the drawn core (extracted)
- bash .ci/run on a clean clone of 88e01cf (the unit-cell bank, 8 fixed cells, tail mended):
  model_assert_failures 1 at typ and at slow, the ramp scenario's "a handover's phase hit 21.63 ps
  > 5 ps" (typ, t = 746.6 us) and 24.52 ps (slow, t = 1751.5 us); fast's model part did not run
  (band_switch stopped first). On the schematic every corner read 0 (7e5ee8b). The drawn bank's
  carries step 0.29 to 1.12 of the mean step (doc/attempts/recentre.md, section 4), where the
  schematic's were within a few %: a handover across such a carry leaves the fine code's
  re-centring (one band step's scale) off by up to 0.7 of a step. Not yet mended: a bank whose
  carries match (LR-3), or handover learning by carry.
