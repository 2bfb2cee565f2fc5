# Review table

The project's record of the faults found in its plan (the design review of the plan, findings
DR-1 to DR-7, and the second review's cases, R2-n) and of the test or run that covers each.
Status: "covered" names what this tree runs; "open" names the issue or part that will cover it.

| Finding | What went wrong in the plan | Test or run that covers it | Status |
|---|---|---|---|
| DR-1 Lock detector and gear shift cannot close the 40-cycle lock | code-based lock flag never fires; acquisition limit cycle wider than the lock window | rows lock_typ and lock_cycles (bench `loop`); the gear-shift case of the RTL bench (`tb/rtl`); model assertions (lock, TRACK, clk_en, limit cycle <= 4 ps pk-pk) | RTL gear-shift case covered; lock_typ met (23 cycles at typ, both signs, after div_drv removed the detector's tie offset: doc/attempts/lock_typ.md); lock_cycles at slow and fast: see signoff/pending; the model assertions open (next issue) |
| DR-2 Band search cannot resolve its decisions in time | /32 counting gives 16 LSB of resolution; a wrong band is never recovered | model cold_start, worst over start phase and place in band, every corner; logic-bench case with a wrong band forced | open: band_search, counter and model are the next issue's |
| DR-3 Acquisition after a search starts from a random phase | first DIV edge anywhere in +-4 ns; loss-of-lock rules fire in acquisition | transistor restart bench of div32 (part `div_bench` of bench `blocks`: first DIV edge after release from six divider states, every corner); model assertion of no loss of lock | restart covered at every corner (row div_restart); the landing within 0.3 ns of REF is open at slow (0.34 ns) until the logic's delay from REF fall is known; the sequencer's div_rst and the model assertion open (next issue) |
| DR-4 The logic took the detector's output on the edge that changes it | logic on REF rise samples `early` as it changes | detector delay printed by part `detector` of bench `blocks`; the RTL takes `early` on REF fall in one flop (rtl/pi_filter.sv); the flow's rows time `early` | delay and RTL covered; flow timing open (flow issue) |
| DR-5 Temperature drift reaches a fine rail; a new search breaks the fabric clock | no band handover; clock enable only until the first lock | DCO temperature slope at -40, 27, 110 C; model run through a -40 to 110 C ramp; clk_buf glitch-free enable | clk_buf enable built; handover, slope and ramp open (next issue) |
| DR-6 Presets from a DCO-alone sweep start the loop off frequency | trapezoidal frequency shift differs between decks | bench `loop` takes presets in its own deck's open-loop segment and prints preset_residual_units, held to 0.5 by the project's row preset_residual | run at every corner; typ 0.5002 unit misses the 0.5 hold (the target falls midway between two codes), slow 0.28, fast 0.38 |
| DR-7 The tuning budget did not close | fine range too short for the largest coarse step at slow | part `dco_tune` of bench `blocks` at 3 corners: fine_step_min, fine_step_max, fine_over_coarse, band_overlap, and the unit's spread | covered on schematics; extracted figures open (layout issue) |
| R2-1 A synchronous restart cannot reset a ripple divider | with the later stages in any state, their synchronous resets never see an edge, so the first DIV edge is not aligned | div2_tspc resets asynchronously to one state; div32 retimes only the release to the DCO clock (two TSPC flops, div_retime); part `div_bench` of bench `blocks` restarts from six divider states and prints div_restart_spread_ps, held to 10 ps by the project's row div_restart at every corner | covered: 0.64 ps typ, 0.96 slow, 0.48 fast; the landing against REF (first DIV edge 0.04 ns after REF rise at typ, 0.34 ns at slow, before the logic's own delay) stays with DR-3 |
