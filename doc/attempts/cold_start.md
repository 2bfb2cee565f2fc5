# cold_start (at most 100 us, the model part of the `blocks` bench): attempts

Each figure is tb/model_part.py (the real-number model around the real logic) run again on a copy
of the blocks folders of the clean-clone `bash .ci/run` at commit 3106e8c (its dco_tune,
band_switch, div_bench, detector and dco_temp figures and files; the core has not changed since).
At slow that run's dco_temp had failed, so slow's dco_temp was run again alone on the same run's
header and netlist with tb/dco_temp.py at commit 004587e (band 36: 3.991607, 3.997889, 3.999201
GHz at -40, 27, 110 C).

## The cause

The clean-clone run at 3106e8c: fast 114.5 us (typ 87.8 us, slow 94.6 us when run again as
above at commit 004587e). The slowest run at fast (grid run at the sweep's worst target, 4.10152
GHz, 1.08 MHz above the centre of the overlap of bands 26 and 27, seed 203) spent 7.0 us in
BIAS_WAIT, 55.8 us in SEARCH, 1.7 us in ACQUIRE, 20.0 us in LEARN and 29.8 us in TRACK before lock.
Its trace:

- SEARCH counts bands 25 and 26, band 26 is found (the target needs fine 33.6 there), and the
  loop locks in it (ACQUIRE, LEARN's first window).
- LEARN tries the faster neighbour, band 25, at the code the counts predict (about 5 to 11). The
  target lies 0.26 MHz below band 25's fine-0 frequency: band 25 cannot hold it. The prediction
  is linear in the programmed fine gain (88.8 kHz a unit, the mean step of the band nearest
  4.0 GHz), while at the top of the range at fast the repaired tank's fine step is 78.6 kHz on
  average and 48.6 kHz at the bottom of the fine range (dco_tune's local steps 48.6 and 91.4 kHz
  in band 26): the code is predicted 10 to 16 units too high. Before the tank's repair (commit
  a34056d) the fine step was more even and the prediction held.
- The integrator sits at 0 for the rest of ACQ_TIMEOUT (2048 REF cycles, 16.4 us) while the phase
  slips 1030 ps; then back to band 26. Pulling in that phase drives the integrator to the lower
  handover threshold, so TRACK hands over to band 27 with 425 ps of phase error left, rails at 63
  there while the phase comes in at 0.25 ps a cycle, times out again (16.4 us) and returns to
  band 26, where it locks.

So the time is lost in the logic's reaction to a trial band that cannot hold the target, not in
the model: the table's fine-0 and fine-63 frequencies are dco_tune's measurements, and its
fine-32 frequencies agree with dco_tune's locate runs within 12 kHz at band 32 at fast.

## Attempts

1. LEARN gives up a trial band at once when the integrator is at a rail and the detector has
   held one sign longer than the run limit (lock_det's `rail` and `run_long`, 100 cycles by
   default), as well as at ACQ_TIMEOUT (rtl/seq.sv). A band the loop can hold never keeps one sign
   that long with the integrator pinned; one that cannot is left after about 130 cycles with
   about 60 ps of phase slipped instead of 2048 cycles and 1 ns. Logic bench (`python3
   tb/rtl/run.py`): failures = 0, 362 passed.
   Model part run again as above: cold_start_us fast 75.2 (bias 7.0, search 55.9, acquire 2.2,
   learn 8.0, track 2.0 us; worst target -0.02 MHz from the overlap centre), typ 75.5 (acquire
   4.4, learn 6.1), slow 83.4 (bias 7.4, search 58.7, acquire 6.6, learn 8.5, track 2.1). No
   assertion failed; the other figures (limit cycle, handovers and their hits, the 5-unit
   step's drop, the noise run, the restart landings) as before the change. Met, under 85 us at
   every corner (commit 88191d9).

2. The same logic; the model's band now takes effect from the first REF rise (the core's latch)
   and its two delayed assignments are processes of their own, so that Icarus and Verilator give
   the same figures (the CI budget's attempts; this moves the DCO's phase at the divider's restart
   by a fraction of a cycle). Model part run again as above, in Verilator, the same figures in
   Icarus: cold_start_us fast 75.0 (bias 7.0, search 55.9, acquire 2.1, learn 8.0, track 2.0 us;
   grid run, seed 207, 0.33 MHz above the overlap centre of bands 26 and 27), typ 75.5 (acquire
   4.4, learn 6.1; grid, seed 203), slow 83.5 (bias 7.4, search 58.7, acquire 6.8, learn 8.5,
   track 2.1; seed 114). No assertion failed; limit cycle 1.74 / 1.72 / 1.43 ps, handover hit
   2.32 / 2.36 / 2.07 ps, the 5-unit step's drop 105 / 104 / 102 cycles (fast / typ / slow).
   Met.

Left: slow's 83.5 us is mostly the fixed part (BIAS_WAIT and the search: 66.1 us) and ACQUIRE's
pull-in from a predicted code that the uneven fine step still misplaces by several units
(DR-28: the logic does not measure its own fine gain yet).
## The self-calibrating logic (DR-28, DR-25): cold start on the register defaults

From here every cold start runs on the register defaults: the logic counts the found band at a
second fine code (a long window, 16.4 us at 125 MHz), scales its gains and KF_INV from it, and
lands the divider's restart itself (three trial restarts, 0.08 us). Figures from `python3
model/run_model.py --cold CORNER` (the blocks bench's sweep and grid on model/params/CORNER.txt,
Verilator, about 0.75 CPU-minutes a corner) at commit 2053f9b; the parts are the slowest run's,
in us (bias wait, search, gain count with its arithmetic, landing, acquisition, learning, track
to lock):

| Corner | cold_start_us | bias | search | gain | land | acq | learn | track | worst landing |
|---|---|---|---|---|---|---|---|---|---|
| typ | 91.8 | 7.00 | 55.87 | 16.56 | 0.08 | 2.19 | 8.05 | 2.01 | +244 ps |
| slow | 95.6 | 7.36 | 58.74 | 17.41 | 0.08 | 3.56 | 6.36 | 2.12 | +249 ps |
| fast | 93.0 | 7.00 | 55.85 | 16.56 | 0.08 | 3.38 | 8.07 | 2.01 | +240 ps |

(The sweep's pair lies at the coverage's ends, so REF is 32 f_target: 128 MHz at typ and fast,
121.7 MHz at slow, which stretches every part at slow by 5 %.)

Against attempt 2 (gains and KF_INV programmed for the corner, no gain count, no landing):
acquisition falls from 4.4 to 6.8 us to 2.2 to 3.6 us (the landing within 250 ps instead of up to
689 ps) and learning from 8.5 to 6.4 us at slow; the gain count adds 16.6 to 17.4 us. Worst 95.6
us at slow: under the row's 100 us, over the 80 us aimed at.

Where the time goes: bias wait (the register's 896 cycles), the search and the gain count are
83.5 us at slow before the loop runs at all, so 80 us is out of reach inside the sequencer. The
counting is the time: six short windows (3.9 us) and three long ones (16.4 us). What would reach
it, both outside this work's files: a band counter that resolves DCO cycles (the divider's stage
states latched at gate open and close, DR-11's first form) gives a long window's resolution in a
quarter of its time, 12 to 13 us less for each of the three long counts; or the search counting
P + 1 at the second fine code itself, the gain count then sharing a long window with the search
(16.4 us less where the measured code of P + 1 lies well inside 0..63, none where the neighbour
must be counted too, which the worst target in the overlap often needs).

### On the extracted core: the blocks bench at fast

`signoff sim signoff/pll.toml blocks --corner fast -D parts=dco_tune,band_switch,div_bench,
detector,dco_temp,model_part` after `make extract`, at commit 816891d (42.4 CPU-minutes, 2 jobs):
cold_start_us 101.56 (over the row's 100; 81.97 at ad7c7ae, programmed gains, no gain count):
the slowest run (grid22) bias 7.27, search 58.05, gain 17.21, land 0.08, acq 2.22, learn 12.54,
track 4.17 us. 106 cold starts, landing worst +253.5 ps, none over 300 ps, 110 restarts. The one
failed assertion is the ramp's handover hit (15.37 ps), the pending item from before this work.
Its trace: every re-lock in LEARN (in b, in each neighbour) and TRACK's first window took two
256-cycle windows, the first spoilt by the pull-in after the jump.

Attempt 4 (not kept): lock_det's window started 64 REF cycles after each reload or change of
state (a window still running from before not read meanwhile). The same sweep on that run's
params.txt (`model/run_model.py` cold_sweep, 2 jobs): 98.81 us (learn 9.94, track 2.61 us), no
assertion failed; but the logic bench's case ramp failed at fast (lock not held at the end of the
-40 to 110 C ramp, 6 handovers), with no time left to find why. Reverted; open.

### The graded fine units (issue of the fine step mid-code)

The clean-clone `HOME= CI=true bash .ci/run` of c3a7838 (fine units graded 0.49u to 0.58u):
cold_start_us 100.94 at typ (over the 100; slow 96.55, fast 99.35), against 99.92 at typ (96.96
slow, 97.96 fast) on the equal units at 833dbf3 in the same form. The slowest run at typ (pair of
bands 103 and 104, REF 122.09 MHz, seed 202; model_cold_worst_target_mhz 1.61):
bias 7.35, search 59.03, gain count 17.38, land 0.08, acquire 2.29, learn 12.66, track 2.11 us.

How far the figure moves with detail (each `model/run_model.py`'s cold_sweep on a params.txt, 8
jobs, 20 s a sweep):
- that run's params.txt with every band's kf times 0.97, 0.98, 0.99, 1.0, 1.01, 1.02, 1.03,
  1.0341 (the equal units' fine range), 1.04, 1.05: 100.98, 100.56, 100.49, 100.94, 101.11,
  100.61, 100.30, 100.50, 101.04, 100.82 us; the slowest run's learn takes 5 or 6 windows of 256
  cycles;
- the equal units (a worktree at 833dbf3, `make extract`, `BENCH_JOBS=8 signoff sim
  signoff/pll.toml blocks --corner typ --samples 0 -D
  parts=dco_tune,band_switch,div_bench,detector,dco_temp,phase_noise,model_part`): 100.71 us
  (learn 12.66 us): dco_tune's locate ran in 8 runs in place of CI's 1, which moves the located
  bands by a few kHz.

So the worst cold start at typ lies at about 100.3 to 101.1 us for either core and moves by about
1 us with a few kHz on the band table; 99.92 was one such draw. Not mended here: the 83.8 us of
counting before the loop runs (DR-26) is where a margin would come from.
