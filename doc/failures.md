# Design failures

Each design failure met, with its cause and its fix, newest last.

## dco: a near-threshold fine unit switched almost nothing
Cause: a 0.3u x 0.2u NMOS unit with source and drain on the tail (0.53 V) and its gate driven to 1.2 V
sits at the edge of inversion (body effect), so 64 units moved the DCO by 12 kHz in all.
Fix: a 0.58u x 0.58u unit (about 3.3 fF of tail step), measured by its C-V at the tail's bias first.

## dco: a minimum-size line driver lost 40 % of the unit's step
Cause: the unit's gate must be an AC ground at 2 f0, where the tail swings; a 0.3u PMOS driver
(about 3.6 kohm) let the gate follow, and the step at 2 f0 fell from 3.4 to 2.1 fF.
Fix: driver PMOS 2u (0.7 kohm), NMOS 1u.

## dco: the tail-capacitance step changed sign with the band
Cause: with Cfixed near zero the desensitised step is a residue of two terms; at the lowest band
(3.67 GHz, smaller amplitude) it went to -17 kHz a unit while the top band gave +80 kHz.
Fix: Cfixed 0.1 pF (cap_cmim 8u x 8u), near the flat maximum of df/dC_tail, with larger units:
118 to 125 kHz a unit from band 0 to 127 at typical.

## dco: floating coarse-switch nodes drifted for microseconds after a band change
Cause: an off cell's switch nodes had no DC path; their junction bias, and so the off capacitance,
settled through leakage: the sweep showed 2 to 4 MHz errors after carries (bands 32, 48, 64).
A first fix, PMOS pull-ups (0.15u x 4u) to vdd_dco, added about 6 fF of gate capacitance a cell
and cut the coarse range by a third.
Fix: a weak PMOS (0.15u x 1u, gate on the bit) from each switch node to its own tank node (DC at
vdd_dco): nodes settle in about 3 ns, and the PMOS sees only the divided-off part of the swing.

## dco: xschem bus ports and long port lists break the SPICE .subckt line
Cause: a bus port (fine[63:0]) is written as "fine[63],fine[62],..." on the .subckt line, which
ngspice misreads; and xschem wraps a long .subckt line with "*+" lines that the netlist step
leaves commented, so the ports after the first line are lost.
Fix: one pin a line (fine63..fine0, coarse6..coarse0) with comma-list labels on the instance
arrays; the "*+" continuation needs the Makefile's sed.

## div_retime: a one-flop TSPC release retimer stayed half way for a whole cycle
Cause: when div_rst fell inside the flop's sampling window, y was caught half discharged at the
clk edge; TSPC nodes are dynamic and do not regenerate, so the release (rsti) sat near 0.95 V for
a cycle and crossed vdd/2 three times (div_bench restart, typ, release 76.8 ns).
Fix: two TSPC flops in series (a synchroniser); the second samples a resolved level. The first
DIV edge was moved from 13 to 12 clk edges after release to keep its place near REF rise.

## dco_buf: the clock's duty swung 50 to 75 % with the tank swing at the slow corner
Cause: the self-biased chain had gain of only 1.4 to 2 a stage at 4.4 GHz slow (ng=1 drain area),
so a few tens of mV between the trip points of stages 1 and 2 moved the duty by 15 %; the divider
then failed at 5.2 GHz.
Fix: ng=2 on every device (half the drain area): gain and edges recovered, duty 50.8 % at
0.3 V a side, slow; a second AC coupling was tried and not needed.

## dco_buf: 45 ps edges at 4.4 GHz slow once the real divider load was on
Cause: the last inverter (6u/3u) was sized on the first stage alone; div32 adds the two retiming
flops and wire (about 15 fF), and edges became 44.7 ps (limit 40).
Fix: stages 5u, 6u, 10u (PMOS; NMOS half): 36 ps rise, 31 ps fall at slow.

## clk_buf: the /4 tap's duty is 55/45, not 50 %, and slope skews corrected it badly
Cause: a TSPC stage raises o two gates after clk and lowers it one gate after, so the tap is high
a gate delay longer (or shorter) than low: 53.6 to 57 % over the corners. Correcting it with
skewed inverter sizes moved the duty 20 % with small changes (slow edges, threshold dependent).
Fix: a delay-based stretch (xb = NOR(in, in delayed by two inverters)) that tracks gate delay:
50.3 % typ, 50.7 % slow, 50.4 % fast into 0.5 pF.

## clk_buf: a clock-enable change 40 to 60 ps before the tap's rising edge cut the pulse short
Cause: the enable latch was clocked on its p side by the delayed input, so it stayed transparent
after the gate opened (a pulse of 168 ps from an en fall 40 ps before the edge).
Fix: the latch is clocked by xb and its complement on both sides (open only while the gate is
shut), with 1.2u/0.8u devices: the worst pulse in the sweep is 485 ps of 500. In lock clk_en
changes mid-cycle: tap4 rises 0.25 to 0.48 ns before each DIV (and REF) edge.

## detector: a StrongARM sampling DIV against DIVB decided 30 to 54 ps after REF
Cause: the latch commits only after the tail turns on and the outputs fall, 30 to 54 ps after
REF's 50 % point (typ 44, slow 54, fast 37 ps), while rail-to-rail DIV/DIVB keep moving: the
decision flipped at that skew, ten times the 5 ps pd_offset row. A compensating inverter on
DIV/DIVB did not track: the residual moved 10 ps from slow to fast.
Fix: sa_latch compares DIV with REF itself in one matched input pair (M1 gate div, M2 gate ref),
clocked by REF: the flip is where the two edges cross, by symmetry, whatever the latch's delay.

## detector: replica inverters on DIV and REF spread the offset to 1.0 to 1.3 ps sigma
Cause: a first try fed the compared pair through two inverters per input (arming the latch
before the edges arrive); the first inverter's NMOS against the 40 ps input ramp gave 0.56 ps
per 10 mV of Vt, and mismatch samples spread 1.0 to 1.3 ps sigma, 3 sigma near the 5 ps row.
Fix: no buffers: the pair takes DIV and REF directly and a strong REF-driven tail (32u) lets the
latch decide during the ramps (0.5 ps per 10 mV on M1, 0.7 on the NMOS latch half); without x-node
precharge the outputs start to fall while the inputs still differ: sigma 0.41 to 0.63 ps.

## detector: a NAND SR latch on the StrongARM outputs gave 1.9 ps of hysteresis
Cause: each output drove a NAND input whose capacitance depends on the held state, so the
flip point moved +-0.9 ps with the previous decision (and a bench starting from the latch's
metastable DC point kicked the outputs during the decision).
Fix: set and reset by one small PMOS each into a weak cross-coupled pair: +-0.09 ps; the benches
set the latch by a first REF cycle. A 0.3u set PMOS against the 0.15u holding NMOS failed to
flip the latch; 0.6u does at every corner.

## detector: the bisection read the decision before the slow corner had resolved
Cause: near the flip the latch regenerates slowly (both outputs about 0.55 to 0.6 V, where both
halves of the latch are barely on; tau 36 ps typ), so at slow a read 0.5 ns after REF returned
the previous state and biased the search by 1 ps.
Fix: tb/pd_offset.sp reads 1.4 ns after REF (before REF falls) and averages the searches from
both previous decisions.

## logic: d_cosim hung with the logic's 47-bit input and 80-bit output vectors
Cause: ngspice's Icarus shim (ivlng) carries each Verilog port in one 32-bit word; wider ports
overrun its bit masks and its output loop never ends (ngspice spun in the shim's step()).
Fix: rtl/ctrl_cosim.sv takes the one input list as 16-bit words din2..din0 and gives the one
output list as dout4..dout0 (same bit order, most significant first), and joins them inside.

## logic: XSPICE devices made the loop deck seven times slower
Cause: with any XSPICE 'A' device ngspice cuts trtol from 7 to 1 for the whole circuit
("Reducing trtol to 1"), so the truncation-error control halved the steps and added rejections.
Fix: the decks `set xtrtol=7` (the analog default); the step stays held to T_DCO/200 by the max step.

## logic: the behavioural DCO's phase sat at 3e12 V and the DIV edges jittered by 8 ps
Cause: the frequency-offset current into the 1 nF phase capacitor flowed at the operating point,
so the DC solution put 3e12 V on its 1e15 ohm leak; the phase lost its sub-cycle precision.
Fix: no current at time 0 (`time > 0 ? ... : 0`), so the phase starts at 0.

## logic: behavioural DIV edges sat on the 1.25 ps time grid (fine gain read 127 kHz for 115)
Cause: sharp tanh gates and 3 ps followers in the divider's edge path resolve within one step,
so each edge lands on, or near, a time point (period steps of 1.25 ps, a 0.35 unit frequency error);
a first retiming stage also glitched DIV at the clock fall. The divider's master-slave levels had
also decayed to 0.5 with no regeneration.
Fix: each stage follows the other's restored (tanh) level; the DIV rise is made algebraically from
the smooth clock waveform (div = max(held, next x clk/vdd)), with the retiming gates at 0.2 and
0.8 of the swing: fine gain 115.00 kHz, coarse step 4.100 MHz as set.

## sa_latch: the arbiter's kickback bent the DIV edge and cut the first transistor loop short
Cause: M1's gate sat on the TSPC output directly; when the REF-clocked tail fell, its gate
capacitance kicked DIV up by 0.2 V and then down by 0.27 V (typ). Near lock the DIV edge crossed
its threshold twice within 7 ps, so the loop bench paired the wrong edges and stopped at cycle 17,
and the loaded DIV edge came 13 ps later than the open-loop run had predicted.
Fix: a two-inverter buffer on DIV (2u/1u at L 0.2u, then 4u/2u) and the same on REF into M2, so
the pair sees matched edges and the divider sees no kick (the dip is gone in the same scratch deck).

## dco_tune: the slow-corner sweep stalled on the buffer's ideal supply
Cause: with the real dco_buf on the tank, its vdd_ck straight from an ideal source, the slow
transient stopped at 1.14 us with "timestep too small" at vck#branch.
Fix: the bench feeds vdd_ck through 1 ohm with 20 pF of decoupling; one job a corner also ran past
signoff's 30-minute patience, so the part keeps 2 jobs (about 9 minutes a corner).

## loop bench: six closed-loop runs at once ran the machine out of memory
Cause: ngspice kept every node's vector over about 700,000 steps (about 7 GB a run); three corners
of two signs at once exceeded 24 GB, and the kernel killed the slow and fast runs.
Fix: the loop decks `.save` only what their measures read (REF, DIV, the fabric clock, the code
lines and the two supply currents).

## loop: the detector's static offset under unequal edges tripled the +20 ps acquisition
Cause: with the buffered arbiter, an ideal 5 ps REF edge against the divider's slow TSPC edge
put the detector's tie at DIV 31 ps before REF (typ): the +20 ps run had 51 ps to travel, wound
the integrator up past the tie and crept back at the tracking gain, lock at cycle 59, while the
-20 ps run locked in 11 cycles.
Fix (attempt): REF with the 40 ps ramps that the detector's own benches use, as a reference buffer
gives it; the lasting fix is edges matched at the detector (doc/attempts/lock_typ.md).
Cause found: the detector alone, DIV from the real div32 chain against a 40 ps REF
ramp, ties at DIV 22.8 ps before REF at typ (the same with the loop's shared vdd_ck), against
-0.06 ps with an ideal 40 ps DIV ramp: the last TSPC stage's own edge is about 100 ps 10-90 %, and
the detector's first input inverter switches later on it. Fix: div_drv, two inverters (3u/1.5u,
8u/4u) between the last stage and DIV: 33 ps 10-90 %, tie -1.85 ps typ, -5.95 slow, +0.97 fast
(the same bench).

## ci: the whole run did not finish in 2 hours on the 2-core CI machine
Cause: the benches were sized on 8 cores (33 minutes there): the loop bench stepped at T_DCO/200
(1.25 ps, about 700,000 steps a closed run) with about 12 open-loop preset runs a corner, part
dco_tune at 1.1 ps over some 60 bands, and pd_offset at 15 CPU-minutes a corner; about 500
CPU-minutes in all, where 2 cores give 240 in the limit.
Fix: the loop bench steps at T_DCO/50 (5 ps, the tool notes' least for frequency; the typ run
gave the same tie, power and duty as at 1.25 ps) and finds its presets in 5 to 9 runs; the block
benches and pd_offset were cut to their figures' needs (see their docstrings).

## dco_tune (blk): local fine steps read 2.5 kHz high, a band after a carry up to 20 kHz low
Cause: the start-up kicks the tail mirror's gate filter (bias_mirror, some 400 ns), and the
frequency then drifts up 0.3 kHz a ns at slow (up to 1 kHz a ns at fast); the ends run read fine 1
some 9 ns after fine 0, so each local step carried the drift of those 9 ns. A band change that turns
n coarse units off needs 5 ns + 0.77 ns ln n to come within 3 kHz at slow (the switch nodes pump
back through their weak pull-ups); the fixed 6 ns hold left about -20 kHz after 63 -> 64.
Fix: each local step is f(B) - (f(A) + f(A'))/2 in the order A, B, A'; each hold follows the units
turned off and on (tb/dco_tune.py docstring), and the step went from 1.1 to 2.5 ps with cubic
zero crossings.

## dco_tune (blk): the first faster sweep read typ band ranges 50-100 kHz low
Cause: a fine change of all units settles in 5 ns at typ and fast (-120 kHz at 2 ns), but in
3.5 ns at slow, where the holds had been measured; the sweep's 2 ns hold between fine 0 and 63 of a
band (and the old bench's 1.5 ns before fine 32 and 63, which put band 91's range 50 kHz low at typ
and its fine-32 coarse steps 30-70 kHz off) read the second code before the tail had settled.
Fix: fine 0 and fine 63 of the bands in two runs with the same band sequence (no fine change within
a sweep; the drift cancels in each range), local steps with 4 ns holds and no large fine change
before their A. Against 60 ns holds (drift fitted out) the ranges agree within 8 kHz and the local
steps within 0.5 kHz at slow and typ.

## dco_tune (blk): a garbled window or a band missing one end could pass without an error
Cause: a measuring window's frequency is (crossings - 1) over the time from the first to the last;
a sample that is not a number drops the crossing beside it, so a window of about five cycles read
up to a quarter low with no error. The tabulation let a frequency that is not a number through
min/max into a band's range, and met a band missing its fine-0 or fine-63 segment with a bare
KeyError. Found by the garbled-input cases of tests/test_tuning_measure.py.
Fix: the window fails on any sample that is not a number, and the tabulation names the band that
lacks an end or has a frequency that is not a number (both a BenchError); the figures of good
data are unchanged.

## model: the divider's scheduler hung at one instant
Cause: pll_analog waits for the DCO phase of the next /4-tap or DIV edge; a wait shorter than half
the 1 fs time step rounds to zero, the phase is then still short of its target by less than a
femtosecond's worth, and the loop waited again at the same time for ever.
Fix: an edge less than 1 fs away fires at once, and a wake-up counts as on time within 2 fs of
DCO phase; a code change during a wait (at most half a /4-tap period) moves that edge by under
0.5 ps and never accumulates, since the next edge is found from the phase again.

## model: unknown outputs reported where there were none (Icarus)
Cause: `$isunknown` on a concatenation wider than 64 bits (coarse, fine and the status bits) returned
1 for a fully known vector in Icarus 13, so the reset assertion failed on every cycle; a `case` on a
`string` parameter name also failed at run time (VVP ERROR, operand width).
Fix: unknown bits are found by the reduction XOR (`(^v) === 1'bx`); parameter names are compared as
reg vectors with if/else.

## model: the acquisition limit cycle read 18 ps, most of it the pull-in
Cause: the first measure took ACQUIRE's peak to peak from the second reversal of the detector's
sign; noise reverses the sign while the loop still slews and the PI loop overshoots by 10 to 15 ps
after pull-in, so the window held the end of the pull-in, not the limit cycle.
Fix: the peak to peak of the last 32 cycles in ACQUIRE's gains before the gear shift, in a noise-free
cold start with GEAR = 31 (scenario acq), where those cycles are the settled limit cycle (1.4 ps at
typical); the cold starts with GEAR = 8 print theirs without asserting.

## ref_buf: with div_drv's sizes REF reached the detector 13 ps slower than DIV
Cause: ref_buf first had div_drv's four stages (2u/1u to 24u/12u), but REF carries about 76 fF
(sa_latch's 32u tail and precharge gates, its REF input stage and the wire) where DIV carries
29 fF. REF's edge at the detector was 40 ps 10-90 % typ (54 slow, 30 fast) against DIV's 27 (35,
21), and the nominal tie, at about 0.2 ps a ps of edge difference, +4.1 ps typ, +5.8 slow, +2.7
fast (pd_offset's deck, nominal devices, REF from a 50 ohm source with a 100 ps ramp; working
tree at 6344c8c): most of the +-5 ps row gone before any mismatch.
Fix: ref_buf's stages scaled to its load, 4u/2u, 12u/6u, 36u/18u, 96u/48u (fan-out about 3):
REF's edge equals DIV's within 1 ps at every corner and the tie is +0.2 to +0.3 ps
(doc/attempts/pd_offset.md, sixth attempt).

## pd_offset: a trial from a plain operating point read the flip 0.2 to 0.6 ps early
Cause: setting the latch's previous decision by initial condition, in place of a whole REF cycle,
left the StrongARM's floating nodes at their operating-point values: the tail at 0.03 V, where a
cycle leaves it at 0.29 V (typ; REF falls while the compared pair is still on), and x1/x2 at
1.10 V where a cycle leaves 0.92 V. The tail shifts both halves' turn-on, which the unlike REF and
DIV edges turn into a skew: 0.6 ps typ with div_drv's sizes in ref_buf, 0.2 ps with matched
edges (0.27 ps by a whole cycle, 0.07 from the operating point); x1/x2 moved it 0.04 ps.
Fix: run 1 of each sample runs one whole cycle and reads tail, x1 and x2 just before the next
edge; every trial sets them by .ic (x1 and x2 swapped for the other previous decision). The flip
then agrees with the whole-cycle deck within 0.04 ps (typ 0.265 against 0.265, slow 0.237
against 0.275, fast 0.230 against 0.230, nominal).

## pd_offset: six of 30 slow samples printed no offset (run 1 began decided late)
Cause: the .ic that sets x1 and x2 for the trials also held them at its default, 0 V, in run 1's
operating point; with both outputs high M3/M4 then pulled outp and outn down against the small
precharge PMOS, and the operating point came out as a decided latch (outp 0.54 V). At slow the
precharge had not restored it when REF rose, and those samples decided late with DIV 107 ps early;
the deck's own check (`early` set after run 1's cycle) caught it and printed no offset.
Fix: the defaults start near a cycle's state (tail 0.25 vdd, x1 = x2 = 0.8 vdd): both outputs
precharged at t = 0, and every slow sample decides run 1's cycle right.

## logic: the filter's asynchronous preset clear could not be synthesised, and lost its reset
Cause: pi_filter cleared its state asynchronously on the reset OR preset mode (one always_ff with
three events). Yosys' read_slang rejects that ("condition cannot be matched to any signal of the
event list"; with the two as separate branches "multiple asynchronous loads unsupported"). Folding
them into one clear net (rst_n AND NOT preset_mode) then lost the reset in simulation: with preset
mode high from time 0 the reset pulse made no edge on the combined net, `run` stayed unknown and
the fine lines read X (the RTL bench's decoder case failed).
Fix: rst_n is the one asynchronous control; preset mode holds the filter synchronously (cleared at
each REF fall) and shows the preset codes through a mux, so it still works with no REF running;
an unknown `run` takes the load branch at the first fall. The sequencer drives the same input as
its hold.

## logic: a band 12 steps off kept lock until the counter check
Cause: with the band register upset by 12 codes (56 MHz at the model's typical table) DIV slips a
whole cycle every 70 REF cycles, so the detector's signs alternate in runs of about 35 and the
integrator wanders inside 2 units: neither the run rule nor the spread rule of DR-15 can see a
slip, only a frequency count can.
Fix: none in the rules; TRACK's counter check runs back to back in 16.4 us windows and raised lol,
gated the fabric clock and searched again 16 to 33 us after the upset (logic bench case
wrong_band, which asserts it within 40 us).

## logic: the band pair's step cannot always be learnt before clk_en (DR-12)
Cause: "lock in b, switch to the neighbour, re-lock" needs the neighbour to hold the target: its
code for the target, the current one minus (or plus) the pair's step, inside 0..63. With the fine
range 1.24 to 1.5 coarse steps the bands overlap by only 0.24 to 0.5 of a step, so for a target in
the middle of band b neither neighbour can lock (the model's built-in table: band 61 at code 11.7,
its faster neighbour would need -30). Switching there rails the integrator and learns nothing.
Fix: LEARN re-locks in each neighbour whose predicted code lies inside the handover thresholds
and measures that step; a neighbour that cannot hold the target takes the counted estimate from
the locked code, I_b against the other counted band's predicted code, 32 + (target - count) x
KF_INV, with one long-window count's error (244 kHz: 2.1 units at 115 kHz, 3.6 at 68 kHz; the
first estimate, |count(a) - count(b)| x KF_INV, had two), until the handover to it, which comes
only where it can hold the target, re-locks and stores the measured step. Still open: a first
handover on an estimate n units off hits the phase by about 13 ps a unit at 115 kHz (case
handover, 15 units: 191 ps; with the measured step 0.8 ps; python3 tb/rtl/run.py --builtin
--corners typ on the model's built-in placeholder table, working tree at 9faa1cd, uncommitted),
so the model's ramp assertion (5 ps a handover) can fail at the first handover toward a pair
that LEARN could not reach.

## behav loop: ideal delay lines stalled a closed-loop run
Cause: the new stand-ins (ref_buf's delay, the detector's tie, the divider's delay) delayed their
inputs through ideal transmission lines (ngspice `T`); the +20 ps closed run of the quick loop
stopped advancing at 426.168 ns (about 150 ps after a REF fall, as the fine lines moved) and went
on printing that time for 16 CPU-minutes, with no error. A sharp timer in their place put each
edge on the time grid (1 ps of DIV period jitter at a 2.5 ps step: the fine gain read 11 % high).
Fix: linear RC ladders (an edge's timing kept between time points) for ref_buf's delay and the
detector's tie, and the divider's delay as a delay of the stand-in DCO's output phase, exact at a
steady frequency; each deck measures the delays it then uses (tb/behav, tb/loop.py).

## loop: the stand-in detector's tie was not the one asked of it
Cause: the stand-in arbiter's two inputs come with unlike edges (ref_buf's tanh against the
divider's clock-shaped edge), so with beh_tie = 0 it tied at +3.4 ps, and it moved only 0.75 ps
a ps of beh_tie (slow corner, every block behavioural: `signoff sim build/dev/loop.toml loop
--corner slow -D parts=behav`).
Fix: the settling run measures the stand-in's tie at two values of beh_tie (two short tie runs at
once) and sets beh_tie for the transistor deck's tie; a third tie run beside the closed runs
prints the stand-in's tie (settle_tie_ps).

## model: a long comment line in the parameter file became a parameter
Cause: pll_analog read its file with `$fgets` into a 256-character buffer; the generated file's
header (the run it came from) was longer, so the rest of that line was read as a line of its own
and stopped the logic bench with "unknown parameter t".
Fix: a 1024-character buffer, and a line that fills it stops the run with its own message;
tests/test_model_noise.py reads a file with a 600-character comment and one with an unknown name.

## phase_noise: ngspice's noise plot held no per-device contributions
Cause: without its points-per-summary argument, ngspice's `noise` keeps only the output and input
totals, so the written noise plot had three vectors and the part's check that the devices' sources
add up to `onoise_spectrum` failed on its first run.
Fix: the argument 1 on each `noise` command (every device's and every noise source's density is
then in the plot, the names of the kit's resistor sources with spaces in them, read by tab); the
check stays, and a hand-written noise file that does not add up is a test case.

## dco: the bias mirror's filter lets its resistor's noise set the DCO's phase noise at 1 MHz
Cause: the tail's gate filter (rhigh 0.5u x 68u with the 20u x 10u MOS capacitor) passes its
resistor's thermal noise, and the diode's flicker, to the tail device up to near 0.5 MHz.  The
tail's ISF has a mean (Gamma_dc 0.061 against a Gamma_rms of 0.164 at typical), so a slow tail
current moves the frequency (11.9 MHz/mA from the ISF's mean; a 50 uA step into the tail node in
a development transient at typical moved it 11 % more, 13.3 MHz/mA), and that noise becomes phase
noise: the bias mirror gives -112.2 of the DCO's -111.1 dBc/Hz at 1 MHz at typical (every other
device together -117.7), short of the architecture's -114 aim though inside the -108 row (`signoff sim build/dev/pn.toml
blocks --corner typ -D parts=dco_tune,phase_noise`, working tree at 9faa1cd, uncommitted).
Fix (applied): the noise of the filter's last resistor at the tail gate beyond the filter's
corner is 4kT/(w^2 tau C): for a given start-up time constant tau only a larger capacitor lowers
it, and a longer tau lengthens the start-up that BIAS_WAIT must cover (the first cut already took
4.4 to 4.8 us to 0.1 %, see the next note).  The diode's flicker, filtered by the same tau, was a
third of the mirror's noise and would have set it once the resistor's was low.  bias_mirror now
has 120 MOS capacitor units of 20u x 10u (about 280 pF, 24000 um2) behind an rppd of 2.0 to 2.4
kohm (tau about 0.65 us), and a 16-finger diode (the tail's finger) at 800 uA, 4:1 to the tail:
the tail's current stays 3.0 to 3.2 mA, iref is now 800 uA (the benches that source it:
tb/dco_tune.py, tb/phase_noise.py, tb/stress.py, tb/loop.py and the new part tb/bias_start.py).
A longer thin-oxide resistor would not do: the MOS capacitor's gate leakage (10 to 22 pA/um2)
through it shifts the tail gate by 1 to 2.3 mV for each microsecond of tau.  The bias mirror's
share of L(1 MHz) fell 18.9 dB at typical, to -130.9 of the DCO's -117.4 dBc/Hz, and is 13.3,
22.5 and 9.4 dB below the rest of the DCO at typical, slow and fast (the phase-noise attempts,
"4. The bias mirror redesigned": `BENCH_JOBS=3 signoff sim build/dev/bias.toml blocks --corner C -D
parts=dco_tune,div_bench,detector,phase_noise,dco_temp,bias_start,model_part --samples 0`, the
working tree at eee8e41, uncommitted).

## seq: BIAS_WAIT (64 REF cycles, 0.512 us) was a ninth of the bias filter's start-up
Cause: BIAS_WAIT's default was set before the bias mirror's start-up was measured; the first
cut's filter (200 kohm, 2 pF) brings the tail current within 0.1 % of its final value 4.83, 4.77
and 4.40 us after iref turns on (typical, slow, fast; the deck of blocks part bias_start on the
first cut's bias_mirror at 50 uA, a development run, the working tree at eee8e41, uncommitted), so
the band search would have counted a DCO whose tail current was still rising.
Fix: blocks part bias_start measures the settling at every corner (iref off to on, the DCO's tail
current within 0.1 % of its operating point) and fails unless BIAS_WAIT's reset value in
rtl/regs.sv covers it 1.2 times; the redesigned mirror settles in 5.16, 5.48 and 4.83 us and
BIAS_WAIT is now 896 REF cycles (7.168 us, 1.31 times the slowest corner); the model's cold start
is 92.3 / 82.1 / 95.0 us (typical, slow, fast; the same runs), from 86 / 77 / 86 us.  Preset mode goes straight from RESET
to ACQUIRE and does not wait for the bias.

## dco_core: the fixed MOS tank capacitors see more than the kit's rating across their oxide
Cause: MCP and MCN are thin-oxide sg13_lv_nmos with the gate on a tank node and drain, source and
bulk at vss, so their oxide carries the whole tank voltage: vdd_dco plus the single-ended peak. The
blocks bench's part stress (the lowest and highest band in use, fine 32) reads 1.731 V at typical,
1.615 V at slow and 1.822 V at fast (vpk_cfix_gd_v; `signoff sim build/dev/tank.toml blocks --corner
CORNER --samples 0 -D parts=dco_tune,stress`, the working tree at 6344c8c for typical and at
9faa1cd for slow and fast, uncommitted), over the 1.5 V "maximum drain-source voltage" in the
header of the kit's ngspice model library of the sg13_lv devices, and over the VGS <= 1.65 V at
125 C of the kit's SG13G2 Process Specification (Rev. 1.2, sections 2.1 NMOS and 2.2 PMOS) at
typical and fast. The pair's gates reach the same node voltage (1.82 V to the substrate at fast),
but with their channel on the tail they see at most 1.24 V gate to source and 1.15 V gate to
drain; the fine units see at most 0.76 V.
Fix: not made yet; it changes the tank (to be made before the core is drawn): a fixed capacitance
whose dielectric takes the swing (cap_cmim within the DR-7 budget, or a thick-oxide MOS
capacitor kept in inversion over the swing), re-centred so that coverage holds, then the stress
part run again at every corner.

## model: the -40 to 110 C ramp dropped lock at slow (a ramp faster than the lock rule allows)
Cause: the first ramp ran 150 K in 40000 REF cycles (0.47 K/us). At slow the DCO's slope is
steepest at -40 C (39 ppm/K, 1.9 fine units a kelvin), so the integrator moved 1.5 to 2 units in a
256-cycle lock window; with the bang-bang dither the window's spread passed lock_det's 2 units,
lock dropped and loss of lock was raised (DR-15's rule doing what it should for that drift).
Fix: the ramp's length follows this run's measured slope: at most 0.5 unit a lock window where the
slope is steepest (143000 cycles, 0.13 K/us at slow; 107000 at typical), still about a million
times faster than a die warms; the ramp then holds lock with 4 handovers, the worst hit 2.2 ps.

## dco_tune: settle times read at fine 0 fell short at fine 63
Cause: the part's single set of settle times came from holds at fine 0, each at the corner where
it was slowest; with the tail loaded by all 64 fine units the DCO settles slower after some
changes: within 3 kHz 4.25 ns after turning 31 coarse units on at fast (rule 3.72 ns), 8.25 ns
after turning 63 off at slow (rule 8.19 ns), and within 1 kHz 6.25 ns after the start at fast
(rule 6.0 ns) (16 ns holds at 4 ps, a line fitted over 10-14.8 ns; doc/attempts/dco_tune_cost.md).
Fix: settle times a corner (SETTLE_AT in tb/dco_tune.py), each above the readings at fine 0 and at
fine 63 by at least 0.25 ns; any other condition takes the largest of each.

## phase_noise: the tail kicks fell into eight clusters of phase at the fast corner
Cause: the kicks' phases advanced by the golden ratio of an estimated period, while the true
period at fine 32 was 0.07 % off the middle of dco_tune's fine range (fast, band 51): each tail kick
(9 cycles apart) advanced 0.625 of a cycle, and the twenty kicks landed in eight clusters.  At
eight phases the tail ISF's dc and 8th harmonic are the same function, so the fit put 0.198 into
Gamma_dc where a 50 uA step into the tail, held in a transient, gave a pushing that implies less
than half of it; the bias mirror's noise, weighted by Gamma_dc squared, read -101.7 dBc/Hz at 1 MHz
and missed the -108 row (`signoff sim build/dev/pn.toml blocks --corner fast -D
parts=dco_tune,phase_noise`, working tree at 9faa1cd, uncommitted).
Fix: kick phases in bit-reversed order (spread for any small drift), the period estimate
corrected for the trapezoidal rule's step, harmonics to the 6th at the tail, and a fit that
refuses phases that leave it ill-conditioned (condition number over 10) or a gap over 0.2 of a
cycle; a test case with eight clusters.  Fast then read Gamma_dc 0.082 at the tail (a pushing of
14.5 MHz/mA against 15.8 from the held step) and -109.0 dBc/Hz at 1 MHz.

## dco_tune: a crossing at a window's end read across the code sources' breakpoint
Cause: each window ended exactly where the next segment's codes begin to change, a breakpoint of
the PWL sources that ngspice writes twice at the same time and follows with a short step. The
cubic of a crossing in the last step of the window took its four samples across it: with two
equal times it divided by zero, and with the short step after it the crossing still moved by about
0.2 ps. At 4 ps, band 14 at fast read 12.5 MHz low at fine 0 (fine_step_max 300.6 kHz,
fine_over_coarse 1.03); after dropping the repeated sample it still read 0.7 MHz high.
Fix: samples at a repeated time are dropped, and every window stops two steps before the next
change (band 14 then reads 4.09890 GHz, 2.76 MHz from each neighbour, as the fine-63 run reads).

## faults: the coarse-bit fault's own test first missed the fault it was made for
Cause: tb/model_quick.py ran the real-number model's cold start at three targets only (3.9, 4.0
and 4.1 GHz). With coarse bit 5's capacitors at half their multiplier the bank's bands leave a hole
from 4.005 to 4.075 GHz (bit 5 weighs 24 MHz instead of 107 MHz at typical, and the whole bank
sits 26 MHz higher), but code 64 still reaches 4.0 GHz, so all three cold starts locked (the worst
91 us, within the 100 us row) and the faulted copy passed.
Fix: the cold starts sweep 32 f_ref over the specification's coverage, 3.9 to 4.1 GHz, every
5 MHz (under a band's 6.7 MHz fine range, so that a hole between two bands' reaches is always
hit): the faulted copy now ends in FAIL at the 15 targets in the hole (cold_start_us 220,
model_assert_failures 45) and the clean copy locks at all 41 (worst 70.1 us); 2.4 to 2.6
CPU-minutes.

## Logic bench: the gear-shift case failed at fast
Cause: `case_gear` counted the detector's sign reversals across the whole acquisition, while the
filter restarts its own count at every reload; at fast, with the corner's fitted parameters
(model/params/fast.txt), the acquisition from 6 units off reached the handover threshold and the
reload restarted the filter's count, so the bench saw 12 reversals before the shift.
Fix: the case turns the handover and the step learning off (HANDOVER[15], CHECK[15]) so that it
checks the gear shift alone; the handover has its own case. `python3 tb/rtl/run.py`: 361 passed,
0 failed (working tree at 9880e09).

## Loop deck on pll_ctrl's d_cosim shell: "time reversal in Icarus Shim VPI"
Cause: the shell (tb/cosim/pll_ctrl_cosim.sv) plays the register file through pll_ctrl's port on
its own clock, made of delays inside the Verilog (`#0.0625`); when ngspice rejects a time step
after the Icarus shim has run ahead to one of those internal events, the shim stops with "Error:
time reversal". It struck one behavioural settling deck at fast in the clean-clone run at cce1680
(settle/open_c51_f44, at 2.19 ns, while the load overlapped REF's start); the transistor decks at
typ, slow and fast ran through. The first loop's wrapper (rtl/ctrl_cosim.sv) has no internal
delay and never met it.
Fix: the shell takes its load clock from the deck: pll_top's pin ld_clk, driven by a finite train
of pulses (a PWL source, one pulse a register pair from 1.05 ns, 0.25 ns apart: tb/cosim/regs.py
load_clock), and every event in the shell follows a deck input, so Icarus never runs ahead of
ngspice. The loop deck runs pll_ctrl again: `signoff sim signoff/pll.toml loop --corner typ`
(working tree at eee8e41 with this change, uncommitted) locked in 24 cycles, step_error 7.7 %,
code_match 1; at fast the two-run form, whose settling deck had met the reversal, ran through
(settling locks 21 and 23, transistor lock 25, step_error 5.8 %, code_match 1; same command with
--corner fast, same tree). The first loop's wrapper moved to
tb/rtl/ctrl_cosim.sv, the harness of the filter's own bench.

## loop (bench): 14 ns of open-loop settling read the slow corner 160 ppm high
Cause: to save CPU the open-loop segment's settling (t_settle) was cut from 20 to 14 ns, after the
typical and fast corners' preset frequencies at 14 ns matched those at 20 ns (fast: 4.000053 GHz
both). At slow the DCO and the divider start later: the first DIV period after 14 ns read band 56
at fine 16 160 ppm above the 20 ns figure (3.994398 against 3.993758 GHz), the presets moved six
codes, and the settling run's tie sweep of the behavioural stand-ins found no flip of the
decision, so the bench stopped (clean-clone `bash .ci/run` at ffe12e5).
Fix: t_settle back to 20 ns; the CPU saving kept from the preset search (band 56's fine gain
trusted within 6 bands) and from the core bench's 4 ps step.

## make check over its 200 CPU-minutes: the benches' ngspice outnumbered the cores
Cause: signoff counts a command bench as one core and starts as many jobs as there are cores, and
each of the six command benches (blocks and loop at three corners) started two ngspice at once
(common.jobs(), BENCH_JOBS default 2), so the processes outnumbered the cores and every deck took
more CPU for the same work: the clean-clone `bash .ci/run` at fb0fe24 used 213.3 CPU-minutes (a
64-cycle transistor loop 14.2 CPU-minutes at fast, phase_noise 6.8 at typ). Measured here: 16
copies of a 20 ns loop deck at once on 8 cores took 29.3 CPU-seconds each, 8 copies 27.3, one
alone 26.0.
Fix: tb/check.sh exports BENCH_JOBS=1 for its signoff steps (one ngspice a command bench; `signoff
sim` while designing keeps two). The same code then used 169.9 CPU-minutes (clean-clone `bash
.ci/run` at a34056d: the transistor loop 11.7 at fast, phase_noise 5.2 at typ), with the same
figures in every row but the divider's fmax, whose search was cut to 5 rounds in the same commit
(slow 5.395 to 5.370 GHz).

## cfixed_sweep (part): a local step read high after a 30-unit jump
Cause: the sweep's end bands ran fine 0, 1, 0, 32, 62, 63, 62 and gave dco_tune's SETTLE_ENDS only
before the run's first A; the A at fine 62 followed the jump from 32 with the ordinary 5 ns
settle, and the step 62 to 63 of the 4.1 GHz band read 131.05 kHz at typ, 0.1 pF (`CFIXED_PF=0.1
signoff sim signoff/pll.toml blocks --corner typ --samples 0 -D parts=cfixed_sweep`, working tree
at d5d24da with the new part, uncommitted).
Fix: SETTLE_ENDS before each A (ENDS_A); the same point then read 130.60 kHz (`make cfixed-sweep`
at 808825d).

## loop (bench): no operating point at slow process, -40 C and 1.14 V (DR-27)
Cause: the TSPC stages' dynamic nodes have no DC path but leakage, which is least at slow and
cold: the whole loop deck's first preset deck failed dynamic and true gmin stepping and source
stepping (singular matrix at a node of xpll.xdiv.xd3, then at iref) and stopped before its first
time point. A 1e14 ohm shunt on every node failed the same way.
First fix, `.option rshunt=1e12` (1 pA a volt): slow and cold converged and its loop met every
row, but the fast corner's deck (ff, -40 C, 1.26 V), which had converged by source stepping
without a shunt, then failed gmin and source stepping (singular matrix at the SR latch) and hung
in ngspice's transient operating point (12 CPU-minutes on its first preset deck, no time
point); 1e13 ohm failed there too ("Transient op failed, timestep too small").
Fix: `.option rshunt=1e11` (10 pA a volt) in the loop's decks and div_bench's: the first preset
deck finds its operating point at typ, slow, fast and slow and cold, each by dynamic gmin
stepping (20 ps of transient each, by hand); div_bench's decks at fast read the same edges with
and without it (dco_buf's swing within 2 uV).

## dco_core: a MOS capacitor biased near threshold behind a series cap_cmim drifted for microseconds
Cause: the fixed capacitance's MOS half, its gate at 0.6 vdd through 50 kohm, left inversion at the
swing's trough; the curvature of its C(V) rectified the swing, so its gate node's mean moved off
the bias at the start (and with any change of amplitude) and came back only through the resistor,
R (Cm + Cs) = 0.3 us: the DCO's frequency fell 1.44 MHz in the 47 ns after the start at typ (band
0, fine 63), 30 kHz a ns against the 0.5 kHz a ns that dco_tune's sweeps are built to take.
Fix: the gate at 0.8 vdd (in inversion over its share of the swing: less curvature and a smaller
dC/dV) and 0.5 Mohm (2.4 us, which BIAS_WAIT's 7.2 us covers three times): over the first 47 ns
-0.3 (slow), +0.1 (typ) and +0.6 kHz a ns (fast).

## dco_core: the series MOS capacitor's curvature raised the top band's fine step by 11 %
Cause: the tail's 2 f0 swing reaches the tank nodes as a common-mode ripple, which a curved C(V) on
the tank turns into a frequency shift that the fine units change too: with the MOS gate at
0.75 vdd (0.40 V at the trough at slow) the local step 62 -> 63 at 4.106 GHz read 146.3 kHz at
fast (blocks run at fc73ee1), against 131.4 kHz with the former MOS on the tank and 110.8 kHz with
linear capacitors in the MOS's place (probes of dco_tune's decks, band 33).
Fix: the gate at 0.8 vdd, where the MOS is flatter: 138.5 kHz in the same probe, for about 12 MHz
less at the top of the range (doc/attempts/fixed_cap.md).

## dco_core: the series MOS capacitor's bias settled in microseconds after a band change
Cause: the MOS gates (cfp, cfn) took their DC through 0.5 Mohm onto about 4.6 pF, tau 2.4 us; a
band change moves the amplitude, the MOS's curvature moves the gates' mean with it, and the DCO
drifted 0.25 to 0.37 kHz a ns long after the band search's 64 ns wait, a tail the model does not
have.
Fix: RB rppd 0.5u x 10u, about 4.5 kohm (tau 17 to 26 ns; 3 % of the tank's loss), and cfb
decoupled by a 100 pF MOS, so the divider's noise and the supply no longer reach the gates
unfiltered; the bias's FM noise is its own group of the phase noise (tb/cfix_mod.py), and the
tail is measured by dco_tune's bias_tail run (doc/attempts/fixed_cap.md, section 8).

## dco_core: without the PMOS ties' gate capacitance the coarse range grew by 43 %
Cause: the old ties (0.15u x 1u PMOS, channel on at the off bit) put about 1.4 fF of gate
capacitance on each switch node and its tank node, which had set much of the off capacitance.
With them replaced by ties to the follower nodes (DR-16), band 0 at fine 32 read 4.306 GHz at
fast (4.140 before) and band 127 3.855 (3.825): the coarse step grew from 2.48 to 3.55 MHz, so
fine_over_coarse (1.28 at slow) would have fallen under 1.2 (scratch transients of spice/dco.spice
at fine 32, the kit's fast models, working tree at d5d24da with the new coarse cells, uncommitted).
Fix: the series switch 2u to 5u: its junctions restore the off capacitance and its on resistance
falls to 0.4 of the old (cell Q up); band 0 at fast 4.142 GHz, band 127 3.853 GHz.

## dco_core: a 4u follower at 100 uA took 12 ns to recharge 63 switch nodes at slow
Cause: after a switch turns off, its switch nodes sit 0.15 to 0.25 V below vss (the channel's
charge), and the ties must raise them to the follower node's 0.55 to 0.75 V; that charge (63
units, about 0.6 pF) comes through the follower's 1/gm.  With a 4u/0.13u follower at 100 uA the
63 -> 64 switch came within 3 kHz only about 12 ns after the change at slow (a 1 ns tail; the old
bank 7.7 ns), longer than the off settle times the tuning sweeps hold (8.5 ns for 63 units at slow),
and ties of 0.3u x 0.3u were slower still (100 kHz off after 13.5 ns). Wider ties (2u) did not help.
Fix: ties 1u/0.13u and the follower 8u/0.13u with a 200 uA sink: within 3 kHz about 6 ns after the
change at slow (scratch 48 ns transients, bands 63 -> 64 -> 63 at fine 0, 1.2 ns windows, working
tree as above).

## dco_core: the tuning sweep stalled where a code source met the latch's pass gate
Cause: the first latch took each coarse line through a transmission gate, so the bench's ideal
PWL source sat on MOS diffusion; the fixed-step trap run of dco_tune (bands0 at typ, 4 ps) stopped
at a coarse0 breakpoint (33.35 ns) with "Timestep too small ... trouble with node vc5#branch".
The same deck ran at 3.99 ps, with the old core, with 100 ohm in series with each code source, or
without the latch and drivers: a fragile Newton step at the breakpoint, not a wrong circuit.
Fix: the latch's input is a clocked inverter (the code on gates only), into the storage node that
D1 reads; the deck then runs at 4 ps (scratch copies of the run's bands0 deck to 34 ns).

## model: with the coarse code at REF rise the logic bench's fast ramp raised loss of lock
Cause: the model took a coarse change at REF rise (coarse_delay_ps 0, as a parameter file without
the line read it): in the logic bench's ramp case at fast (1.25 fine units a lock window, of the
2 a window allows) one window after a handover came out over 2 units and lol was raised
(`python3 tb/rtl/run.py`, 361 passed, 1 failed, working tree at fb20fff). The case is marginal
rather than broken: with the same seed it held at delays of -3000, -2500, -2000, -500 and +300 ps
and dropped at -1322, -1000 and 0 ps; the largest |DIV - REF| stayed at 2.6 to 2.9 ps.
Fix: the model's built-in coarse_delay_ps is the typical band_switch figure (-930 ps), which the
committed parameter files take until they are generated again from a blocks run (that figure in
them): 362 passed, 0 failed.

## dco_core: strong ties make the off cells' capacitance depend on how many cells are off
Cause: tb/model_quick.py (typical, the bit weights at fine 32) reads code 127 at 3.8195 GHz where
the bits' superposition gives 3.8013: 18.2 MHz off, over its limit of one mean coarse step (2.76
MHz; `python3 tb/model_quick.py` at 6c47ac1, "model_quick: FAILED"), so the planted fault
dco_coarse_bit5_half, which that command judges, fails on the clean tree too. The 1u/0.13u ties
(a few kohm) are stiffer than an off switch node at 4 GHz (about 4 kohm), so they pull each off
node's swing toward tpp's; the follower's own swing at 4 GHz (about 0.25 of the tank's) is under
the cells' division (about 0.4), and tpp follows the cells more the more of them are off.
Tried (the same command on netlist variants, typ; not committed): ties 0.3u/0.5u with the series
switch 6u: 0.55 MHz, passed, but the 63 -> 64 switch was still 66 kHz off 13.5 ns after the
change at slow (the node still rising at 12 ns); ties 0.3u/0.3u, switch 6u: 2.90 MHz of a 2.70 MHz
limit, failed; the 1u ties with 30 fF of cap_cmim from each tank node to its follower node (tpp's
swing raised toward the cells'): 8.69 MHz, failed, every band 25 MHz lower.
Weak ties (0.3u/0.5u, switch 6u) pass model_quick (code 127 0.55 MHz from the bits' sum, the
planted fault fails it: 42 assertions, cold start 220 us) but put a 14 to 27 ps phase step on the
63 to 64 switch (the next notes but one), so the bank keeps the 1u ties.
Fix: each bit its own followers and sinks (0.3u/0.13u and 0.15u/0.8u a unit cell, m = 2^k), so
each bit's follower carries only that bit's off cells and an off cell's capacitance no longer
depends on the other bits: code 127 0.69 MHz from the bits' sum (`python3 tb/model_quick.py` at
d056b52, passed); with tests/faults/dco_coarse_bit5_half.patch on a copy it fails (35 assertions,
cold start 220 us).

## dco_core: the coarse latch and drivers doubled the core's CPU
Cause: one latch with a keeper, a shared first driver stage loaded by 64 units in every bit (pad
dummies) and two scaled stages took the core from 232 to 364 MOS instances, and an ngspice
transient costs about the same for each instance (a bare 8 ns DCO transient at typ, 4 ps: 6.6
CPU-s for the core of d5d24da, 10.7 for this one; 6046 to 6049 Newton iterations in every variant
measured);
dco_tune took 18 to 23 CPU-minutes a corner where it had taken 9 to 11.
Fix: each bit one clocked inverter and one inverter, every device scaled by 2^k (m = 2^k), so
every bit has the same two stages at the same fan-out; no keeper (the storage node holds through
REF low), no pad dummies, one cclk buffer pair: 282 instances (the 8 ns transient 7.8 to 9.4
CPU-s beside the old core's 6.3 to 6.8 in the same runs, 1.22 to 1.37 times; scratch decks).

## dco_core: weak ties put a 14 to 27 ps phase step on a band switch
Cause: ties of 0.3u/0.5u in place of 1u/0.13u (tried for the superposition error above) are 13
times weaker, and after a turn-off the switch nodes, left 0.15 to 0.25 V under vss by the switches'
channel charge with their junctions forward-biased at the swing's troughs, rise to tpp's level
through them: band_switch's 63 to 64 switch read -56 MHz over its first 1.2 ns window and -2 to
-3 MHz for 2 ns more at typ, a phase step of -14.3 ps (typ) and -26.7 ps (slow) where the 1u ties
give -0.7 to -1.0 ps; within 10 kHz after 9.3 ns (typ) and 16.8 ns (slow); dco_tune's off settle
times grew to 3.5 to 9.75 ns for 1 unit and 8.75 to 18.5 ns for 63 (fine 63, 30 ns holds), and
its CPU with them (`signoff sim signoff/pll.toml blocks --corner C --samples 0 -D
parts=dco_tune,band_switch,stress` at commit a927884, C = typ, slow; fast not finished).
Slower gate edges (the line inverter 0.25u/0.5u, then 0.15u/0.3u a unit) let the shunts drain
part of the channel charge: -10.6 and -7.1 ps at typ (scratch 38 ns transients, ideal code edges,
where the weak ties read -18.0 ps and the 1u ties -0.56 ps).
Fix: none that keeps the superposition; the bank keeps the 1u ties (their -0.7 ps).

## dco_core: the first two-stage latch's rising and falling lines 56 ps apart
Cause: the NMOS stack of the clocked inverter takes ck, one buffer stage after ckb, so a bit whose
line rises (bit 6 at the 63 to 64 switch, through cxK falling) left the edge 56 to 62 ps after the
falling ones (bsw_skew_ps 62 at typ, 91 at slow at commit a927884; cclk buffers 4u/8u then 3u/6u).
Fix: the ck stage 8u/16u and the ckb stage 6u/12u, the PMOS stack 0.8u: 196 to 201 ps from
cclk at vdd/2 to every line (scratch deck of the latch and the bank's gates, typ).

## dco_core: the repaired tank swung 11 to 17 % more and the top band's fine step fell to 17 kHz
Cause: with the coarse bank's ties on follower nodes (no longer a PMOS to the tank node) and the
series fixed capacitance, the tank's loss fell: the differential amplitude at the band nearest
4.0 GHz read 1.165 (typ), 1.019 (slow) and 1.281 V (fast) with the tail's 64 fingers, against
1.037, 0.915 and 1.109 before. At fast the fine curve of the top band in use flattened at code 0
(the local step 0 -> 1 16.7 kHz, under the 40 kHz row), fine_over_coarse fell to 1.19 at slow and
the fixed MOS capacitor's gate reached 1.49 V (`BENCH_JOBS=1 signoff sim signoff/pll.toml blocks
--corner typ,slow,fast --samples 0 -D parts=dco_tune,band_switch,stress,phase_noise` at d056b52).
Fix: the tail trimmed (doc/attempts/range_ends.md, the tail's fingers against the fast corner's
smallest local step and fine_over_coarse at slow).

## band_switch: the start-up's drift read as an unsettled band
Cause: the part switches 63 to 64 at 13 ns, while the fixed capacitance's bias is still settling
from the start-up (tau 20 to 28 ns): both bands drift alike by 2.6 (fast) to 7.1 kHz a ns (slow),
so band 64 never settled within 3 kHz and the lines' crossing at the edge took the drift as phase.
Fix: one curvature shared by the two windows' lines (the drift common to both), settling judged
against the drifting line within an eighth of a fine unit, AFTER to 30 ns; a test on crossings
with a known common drift.


## model: a coarse switch whose effective delay fell before the logic's change stopped the model
Cause: band_switch at typ on the 2.5 mA tank read -2.92 ps for the 63 to 64 switch, an effective
delay of -4.06 ns after the latch edge, half a REF period (4.0 ns) after the logic's change: the
model's coarse path took that as a fatal error and the blocks bench stopped at typ (`bash .ci/run`
on a clean clone at 3106e8c).
Fix: such a delay is held at the logic's own change and the phase left out printed (59 ps of
delay, about 0.04 ps of phase at typ); model_part at typ then read cold start 87.9 us, no failed
assertion, handover hit 4.49 ps (`signoff sim signoff/pll.toml blocks --corner typ -D
parts=dco_tune,band_switch,div_bench,detector,dco_temp,model_part` at 520b973).

## dco_temp: the first window still inside the fixed capacitance's start-up settling
Cause: at slow and -40 C the two windows, 4 ns after dco_tune's start settle, read 24.6 kHz apart
(the limit 20 kHz): the series MOS's bias settles from the start-up with tau 20 to 28 ns (the
clean-clone run at 3106e8c).
Fix: the first window 24 ns after the start settle; the same run folder's slow corner then read
the three temperatures settled (12.66 ppm/K, 1.82 CPU-minutes; dco_temp's run on that folder's
netlist at 520b973 with the change).

## Cold start at fast over 100 us on the trimmed tank
Cause: the model's cold start at fast read 114.5 us (0 failed assertions) on the 2.5 mA tank (the
clean-clone run at 3106e8c), 95.0 before the tank's repair. In LEARN the logic set a neighbour band
from one programmed fine gain, 10 to 16 units too high where the top bands' fine step is uneven;
that band could not reach the target, and the integrator sat at its rail for the whole timeout
(16.4 us) while the phase slipped 1 ns (doc/attempts/cold_start.md).
Fix: LEARN leaves a trial band at once when the integrator is at a rail with one sign held past
the run limit (rtl/seq.sv): 75.3 / 82.3 / 74.7 us at typ / slow / fast (bash .ci/run on a clean
clone at 7e5ee8b).

## model_quick: the bank's superposition at 2.5 mA
Cause: with each bit's own followers the bank's code 127 read 0.69 MHz from the bits' sum at the
3.2 mA tail, but 2.81 MHz (over its 2.74 MHz limit) once the tail was trimmed to 2.5 mA (the
clean run of the planted fault dco_coarse_bit5_half in the clean-clone run at 3106e8c): with less
swing the off cells' capacitance depends more on their followers' operating point.
Fix: the band table carries the bank's bow in 1/f^2 (one curvature, from a measured code 63),
checked on code 127 against the same limit: 1.63 MHz of 2.74 at typ; the fault's check passes on
the clean tree and fails on the fault (faults 3 of 3, bash .ci/run on a clean clone at 7e5ee8b).

## core (bench): 4.1 GHz beyond band 0 at fine 32 at slow
Cause: the core bench (the core with the coil and the bias mirror, its own load) reads band 0 at
fine 32 at 4.0952 GHz at slow, where dco_tune (with dco_buf) reads 4.1260 and the range top 4.1288;
its locate needs each target within half a step of a band's fine-32 frequency, so it stops (the
clean-clone run at 3106e8c; 80 ns more settling before its first segment read 4.0947, the same).
Fix: the next entry (the stand-in was the cause, not the settling).

## Core bench: a buffer stand-in heavier than the buffer
The core bench (`core`) loaded the tank with 30 fF a node of cparasitic for dco_buf, which is
not in the core's configuration. The buffer's real load is about 7 fF a node (band 0 at fine 32,
slow: 4.0916 GHz with 30 fF, 4.1371 with none, 4.1260 with dco_buf), so at slow the bench found
4.1 GHz beyond band 0's reach (4.0952 GHz) and stopped, while dco_tune, with the buffer, reached
4.126 GHz. Fix: the core bench puts the buffer's own netlist beside the core, as it does the bias
mirror: at slow 4.1 GHz now lies in band 7 (fine steps 57.3 to 97.8 kHz).

## dco_core layout: the PCell's gate contact on a 0.15 um device broke M1.b
Cause: the kit's Magic generator puts the gate contact of the followers' sinks (0.15u x 0.8u) 0.145 um
from the S/D metal (M1.b asks 0.18).
Fix: those two devices are generated without a gate contact; their poly is taken up to a contact
of the layout's own, 0.47 um from the S/D metal.

## dco_core layout: taps, vias and latch-up
Cause: the kit's KLayout deck found 0.3 um substrate taps under the minimum active and pSD areas
(Act.d, pSD.k), 0.5 um via2 pads on rails 0.6 um apart (M2.b), and NMOS more than 20 um from a tap
(LU.b): the decoupling MCB as 5-finger devices 52 um wide, and the pair's centre.
Fix: taps 0.4u x 0.7u, 0.3 um vias, MCB as 40 devices of 2 fingers with a tap beside each, a tap at
the pair's centre.

## dco_core layout: 2.65 pF of wiring a tank node in the first draw
Cause: the followers' gates took outp and outn on M2 rails along every coarse row, beside other
rails at 0.3 um; the extraction gave 2.65 pF a tank node, 1.17 pF of it between outp and outn. On
that core the locate run of the core bench at typ read 3.34, 3.29 and 3.25 GHz in bands 0, 64 and
127 at fine 32 (4.18 to 3.79 GHz on the schematic) and its window found no oscillation.
Fix: each follower's gate goes straight to its own TopMetal1 strip (a via stack, no M2 tank rail),
the rows come in mirrored pairs that share both strips (10 um apart), the core's tank rails leave
on TopMetal1: 0.60 pF a node (outp to outn 28 fF).

## dco_core layout: the switch nodes carried 19 fF a unit
Cause: each bit's sa and sb rails ran 0.3 um from other rails over every row of the bit and out to
the joins, with the sa and sb jumpers 0.4 um apart: 1.2 pF on sa6 (19 fF a unit against a 6.1 fF
unit MIM), which shrinks the bank's on/off ratio.
Fix: the switch and follower nodes' rails nearest the devices, 1 to 2 um apart, a one-row bit's
rails end with its units, jumpers 3 um apart, and the unit in two tiers facing one stack of gate
rails (28 um wide, was 40): 7.4 fF a unit on sa6 (2.2 fF of it to sb6).
Not fixed: the core bench at typ on that extraction (commit 6e6b9a1) finds the bank's reach at
fine 32 to be 3.2689 to 3.3827 GHz (3.79 to 4.18 on the schematic): the tank's 0.6 pF a node of
wiring lowers every band, and the switch nodes' wiring halves the unit's on/off step (about
CA^2/(CA + Cp + 2 Cc): 3.5 fF with junctions alone, 1.8 fF with the wiring). At commit 4dad076
(7.1 fF a unit on sa6, 550 fF a tank node) it reads 3.3080 to 3.4284 GHz. A bit's units sharing
rails at a 28 um pitch leave about 2 fF a unit of rail alone: holding 3.9 to 4.1 GHz needs a
re-centre and a bank less sensitive to its switch nodes' wiring, a change of the circuit.

## dco_core layout: shorts that LVS found while compacting the bank
Cause: (a) the upper tier placed unmirrored under two nested mirrors, (b) the narrower bank let the
two sides' fixed-capacitance rows run into each other (outp shorted to outn) and the shared M3
buses cross the fine units' jumpers (fg to vbias), (c) a one-unit row centred half a unit off the
grid put its sa stack on a neighbour's outp stack.
Fix: every placement through the same mirror list, the fixed capacitance in three rows a side,
the buses left of every row, partial rows on the units' grid (their strips kept of one length).

## dco_core layout redrawn: the bank as unit cells spread the tank and the switch nodes
Cause: 127 coarse unit cells (28 um wide, eight a row over 16 rows) put every bit's rails and the
tank's TopMetal1 strips across the whole 224 um bank: 550 fF a tank node, 7 fF a unit on sa6.
Fix: one multi-finger device a bit a row (MS6 as 64 fingers of 5u; LVS merges them with the
schematic's m = 64), a bit's MIM units in a 0.6 um grid on one M5 plate in its own column, two MIM
bands (CA, CB) right under the fine rows, the fixed capacitance beside the buses: 150 and 153 fF a
tank node, sa6 145 fF (2.3 fF a unit), the block 244 x 279 um (was 268 x 650). The core bench at
typ on it (commit a28d3d6) reaches 3.6703 to 3.9570 GHz at fine 32 (the first layout 3.31 to
3.43, the schematic 3.79 to 4.18): 4.0 GHz lies beyond band 0.
Not fixed: the re-centre (less fixed capacitance for the drawn wiring) is the core's next step.

## dco_core layout: sa and sb jumpers side by side
Cause: in the first compact draw each bit's sa and sb M3 jumpers ran 0.4 um apart from the MS row
to the MIM bands, and sb beside tpp: sa0-sb0 4.6 fF, sb0-tpp0 3.6 fF (the unit MIM is 6.1 fF).
Fix: jumper columns tpp | sa | cg | sb | tpn (sa, sb apart, each beside its tie's node, which
follows it when off, and the gate line): sa0-sb0 1.9 fF.

## dco_core layout: a riser's M5 pad 0.19 um from a MIM plate
Cause: the outn riser's via stack in the CB band came 0.19 um from the bit's M5 plate (M5.b 0.21).
Fix: the riser 0.1 um further into the margin.

## dco_core layout: the TopMetal1 over the fixed capacitance's gaps was not its fringe
Cause: CSP's TopMetal1 strips covered the 1.2 um gaps between its 10 um units, over the cfp plate;
the extraction read 34 fF cfp-outp, taken for wiring over the gaps.
Fix: the units 1.7 um apart joined by 1.64 um bars (TM1.b): 31.5 fF remain, the TopMetal1 edge's
fringe over the M5 plate around the 23 units (about 0.036 fF a um of edge), across CSP itself.

## dco_core layout: the aims of 100 fF a tank node and 20 % on the switch nodes not met
Cause: after the redraw a tank node carries 150 fF, of which 31.5 fF is CSP's edge fringe and 26
fF the coarse MIMs' (both across their own capacitors), about 35 fF the followers' gates (127
fingers of 0.3u: poly gate bars, gate rails, risers; 40 fF came off with the follower rows removed
in a trial, 6 fF with their M1 gate bars replaced by a poly bar), the rest the pair's rails, the
TopMetal1 strips and TopMetal2 buses. On the
switch nodes the interdigitated fingers of MS couple sa to sb (62 fF in bit 6, about 1 fF a
finger of 5u) and MA, MUA theirs to vss and tpp; the jumpers and plates add a few fF a bit, which
is most of bits 0 to 2 (a 6.1 fF unit MIM leaves 1.2 fF).
Not fixed: the switch nodes of bits 3 to 6 read 29 to 43 % of their MIM without the couplings
across the MIM and the tie (bits 0 to 2: 60 to 141 %). Less would need a switch drawn with its
sa and sb contacts apart (a finger pitch wider than the PCell's) or fewer, wider follower fingers
(a change of the followers' W a finger).

## dco_core layout: the extracted bank is not binary
Cause: in the compact floorplan each bit is one multi-finger device a row, so the switch nodes'
wiring is not in proportion to the bit: 60 to 141 % of the MIM on bits 0 to 2, 29 to 43 % on bits
3 to 6 (layout/README.md). With the fixed capacitance re-centred to 19 cells (commit 37253aa, the
re-centre trial, kept in history but not in this tree) the extraction reaches 3.8434 to 4.1737 GHz
at fine 32 at typ, but the step from band 63 to 64 is 9.2 MHz against a fine range of 3.7 MHz:
holes of 5.4 MHz at 63/64 (4.0 GHz falls in it), 4.6 at 31/32, 3.1 at 95/96, 2.6 at 47/48
(`signoff sim signoff/dco_core.toml core --corner typ`, which stops at 4.0 GHz, and a probe of the
same deck).
Not fixed: every bit must be built of the same unit cell with the same wiring per unit, in a
compact array, before the re-centre; the layout key stays empty (signoff/pending).

## dco_core layout: the tail carried 156 fF of wiring on top of CF's 100 fF (LR-2)
Cause: each fine row's tail was an M2 rail the row's length, 0.9 um from vdd and the units' fg
segments, fed by 3 um M1 stubs across the vss and vdd rails: 466 um of rail whose fringe and
neighbours, with the core's own 54 fF, made 256 fF on a node sized for 120 fF (fine range at
3.9 GHz 0.93 of the schematic's at typ, 0.77 to 0.71 at fast near 4.0 GHz).
Fix: one M4 rail a row straight over the MOS capacitors, no stubs, fg's rail moved beside vdd:
110.8 fF of wiring; CF cut to 2.44 um (9.3 fF), so that the drawn tail holds 120 fF
(doc/attempts/tail_wiring.md). The schematic's wire estimates (CWT among them) then left it: every
bench simulates the extraction.

## dco_core layout: a unit-cell bank's own wiring costs range
Cause: the bank redrawn as 127 identical unit cells (d08f1ef) is binary, but each unit has
single-finger devices with their own full diffusions (as the schematic's m = 2^k devices) and 3
to 4 fF of its own switch-node wiring, where the large bits' shared fingers carried 1.6 to 1.8 fF:
band 0 over band 127 reads 4.9 % at 23 cells (7.8 % drawn before, 10 % on the schematic). A first
unit of three rows with M3 jumpers on every net read 6.2 to 6.9 fF a unit (sa-tpn and sb-tpn
beside each other, an outn riser beside cg: 1.3 fF a unit outn-cg).
Fix (part): units of two rows, sa and sb on local M2 segments and M5 strips (no rail, no jumper),
tpp, tpn, cg joined once a bit: 2.9 to 3.95 fF a unit. Not enough for the reach at every corner
(doc/attempts/recentre.md, section 4).

## dco_core layout: the re-centred fixed capacitance leaves too little MOS for the corners
Cause: the unit-cell bank's tank wiring (16 TopMetal1 strips, 254 follower risers: 434 to 496 fF
a node, 150 before) takes the place of fixed capacitance: 8 cells a side (and MCP 71.75u) where
the schematic has 23 (205u). MCP's MOS, whose capacitance moves against cap_cmim's over the
corners, is then too small to hold the range ends: at slow the reach is 3.7613 to 4.0907 GHz
(typ 3.8480 to 4.1161), 4.1 GHz is not covered, and fine_over_coarse falls to 0.97 (fine steps
32.8 to 54.8 kHz).
Not fixed: see doc/attempts/recentre.md, "Not done".

## dco_core extraction: a 179 fF junction on the tail that the layout does not have (LR-1)
Cause: Magic writes a node's diffusion once, under a device's ad/pd; for a MOS capacitor whose
source and drain are one node the first such device of the node got as/ps equal to the node's
whole Metal1 area and perimeter (the tail: 178.1 um2, 1445.7 um on fine unit X15; the kit's
extraction style has no diffusion resist class). At 0.53 V that is 180 fF against 1 fF: the fine
range at slow about halved, and the first re-centre trials' fine figures with it.
Fix: layout/merge_parallel.py sets a tied source's as/ps to 0, as on the 63 other units (a test
case in tests/cases/layout/); every bench simulates that netlist. The extraction itself is
signoff's: a `tool:` row in signoff/pending.

## The extracted core cost 1.47 times the schematic's CPU a DCO deck
Cause: fingers of one device whose edge fingers have other drain and source areas stayed apart
after merging (412 instances against the schematic's 328), and 1369 wiring capacitors.
Fix: tb/extracted_names.py joins a device's edge fingers to it with their area sums kept (328
instances; the same waveform to 31 nV): 1.15 times (doc/cpu_budget.md, "The extracted core").

## band_switch (blk): 'Timestep too small' at the stop itself, fast, extracted core
Cause: the run's stop lay on its fixed step's grid; at fast on the extracted core the last step
came to 5e-24 s (the float residue of 11125 steps of 4 ps) and ngspice aborted at t = tstop.
A stop half a step later (4.4502e-8) then did the same at typ and slow (bash .ci/run at 9f65a47):
the steps run on a grid set by the REF source's breakpoints (multiples of 50 ps, 2 ps off a 4 ps
grid), not from zero.
Fix: the run ends 0.37 of a step after T_STOP, off both grids (the points before it are the same):
band_switch ran at typ, slow and fast (doc/extracted_core.md).

## loop (settling run): the stand-in's calibration tie ran off the sweep's end
Cause: the second calibration run sets beh_tie to 5 ps when the transistor tie is under 2 ps; on
the extracted core the stand-in detector ties at +3.7 to +4.5 ps by itself, so that run's tie lay
at 9 to 10 ps, at the end of the -10 to +10 ps sweep (typ, fast: no late decisions after it; slow:
no flip at all), and the loop bench stopped at every corner (bash .ci/run at 88e01cf).
Fix: the first run goes first, and the second's beh_tie is signed towards the sweep's middle from
its tie: at slow, ties +4.45 and -0.43 ps, beh_tie -4.83 ps, the loop's rows met (lock 23 cycles).

## Planted fault dco_coarse_bit5_half: its clean copy could not run on the drawn core
Cause: its command (`tb/model_quick.py --schematic`) simulated the core's schematic, which lost its
wire-load estimates when the drawn core's extraction replaced them: band 0 read about 5.4 GHz, so
the clean copy stopped (46 steps a cycle at 4 ps, fewer than the 50 checked) and signoff failed the
faults check (bash .ci/run on a clean clone of 1c2709c).
Fix: the schematic slip is caught where a drawn core catches it, by LVS (signoff/dco_core.toml,
fails = "lvs"; the drawn bank keeps bit 5's 32 unit cells); `--schematic` left model_quick
(a0d818f).

## dco_tune: the bands ran twice at fast
Cause: the bands to measure were predicted as those within 1.4 coarse steps of 3.9-4.1 GHz; on the
drawn bank at fast the fine range spans 3.5 coarse steps, so the bands in use reached the measured
set's edge and both bands runs were made again, wider (34.6 CPU-minutes at fast, bash .ci/run on a
clean clone of 1c2709c).
Fix: the half fine range is taken from locate's own segments (band 0's fine 32 to 63, band 127's
fine 0 to 32, the larger, 20 % more; `_predict`, 70a1d51): 26..127 at once at fast, 18.3
CPU-minutes (clean clone of ad7c7ae).

## logic: the band search's product took 11.3 ns in one REF cycle (DR-21)
Cause: each EVAL cycle did a 22-bit subtract, saturation, a mux and a 13 x 17 signed multiply into
p1, p2 or step_raw: -3.51 ns of slack at the slow library (flow/quick_sta.sh, doc/logic_timing.md).
Fix: shift and add, one bit of KF_INV a REF cycle with a 14-bit add (52 cycles for the three
products), the margins registered before FIN: +1.06 ns; the same products bit for bit (tb_logic).

## logic: the fine lines followed the integrator's adders in half a cycle (DR-23)
Cause: after the REF fall the accumulator, rounding, beta's add and the clamp reached fine[] through
therm_dec, which must settle before REF rise: -2.28 ns at slow (trk to fine[30]).
Fix: the code for each sign (and the gear and reversal count) registered on the fall, chosen by
the sign flop; the same code sequence (tb_logic's golden model). Still -0.53 ns in the quick
estimate, through the sequencer's hold and preset mux and the decoder's wires (doc/logic_timing.md).

## logic: `early` reached the reversal count beside the sign flop (DR-24)
Cause: the reversal was `early != sign_q`, through an incrementer and a compare into nrev and trk,
so a metastable decision could be read two ways; an X at the sampling fall reached three flops.
Fix: every candidate is computed from sign_q and chosen by it; X reaches sign_q alone (tb_logic),
and the input's slack at slow rose from +0.91 to +3.04 ns.

## logic bench: the handover case read the band before the filter loaded it
Cause: tb_pll's handover case left its ramp at a REF rise and read coarse at once; the filter
takes the sequencer's new band one REF fall after n_handover counts it, so when the count came
in the ramp's last cycle the check failed (typ, once the search took 49 more cycles).
Fix: the case waits one REF fall before it reads the band.

## seq: a band the search chose on the default gain could not hold the target
Cause: the search's containment takes its codes from KF_INV's default (115 kHz a unit); at slow
(84 kHz) a band whose code it put at 2.3 needed -20 once the gain was measured, so ACQUIRE ran to
its timeout (16.4 us) before a second search reported FAIL 2 (logic bench fail_low, slow: 155 us).
Fix: after the gain count the sequencer predicts both counted bands' codes again on the measured
gain, keeps the one further inside 0..63, and enters FAIL 1 or 2 at once when neither holds it.

## gain_cal: variable shifts in the shift-and-add made barrel shifters
Cause: `x << (k - 1)` on seven operands synthesised as seven barrel shifters.
Fix: each multiplicand shifted a place a cycle in its own register, the multiplier's bit 0 used.

## The landing's index range holds little of the logic's own delay at slow
Cause: index 3 lands +550 ps late at slow (the restart and retime take 18.2 DCO cycles), so the
search keeps index 1 or 2 of 0..7; the model with div_rst reaching the divider 450 ps after the
REF fall put 14 of 40 slow landings over 300 ps (index 0 still late), 300 ps none.
Fix: open: the divider's select must reach earlier (a select on stage 3), or the flow's delay at
div_rst must stay under about 375 ps at slow (doc/attempts/restart_landing.md).

## div32: a reset-state select that holds x low cannot set a stage whose clock is held
Cause: stages 1 and 2 are clocked by the stage before, which the reset holds: their clock stays
high where that stage resets to q = 0 (y is not precharged, so a y left low keeps o high) and low
where it sets to q = 1 (o floats at its old level). A set by x alone (which serves stage 0, whose
DCO clock runs through the reset) leaves them at a state set by history.
Fix: stages 1 and 2 are div2_tspc_rsh: while set, y is held high (MP), o low (MO) and x low (MX, so
that a clock rise inside the reset, when the stage before's select changes, cannot discharge y);
stage 0 is div2_tspc_rs (x low only). div_landing: every index lands n - 3 cycles from index 3's
at typ, slow and fast.

## div2_tspc_rs: the set pair's middle node floated below vss (1.59 V drain-source)
Cause: with sel low the series pair MSS (sel, on x) and MS (rst) left their middle node ns floating;
x dips to -0.4 V below vss at each clock edge (the TSPC's coupling), and MSS conducted backwards
then, pumping ns to -0.2 V, so that MSS read 1.59 V drain-source when x rose (typ; the kit rates
1.5 V). With MS on x (the first order) the same node floated the same way (1.60 V).
Fix: MSB (0.3u, gate selb) holds ns at vss while sel is low: the select's devices then read at
most 1.39 V at typ and 1.46 at fast (signoff sim signoff/pll.toml blocks --corner C -D
parts=div_landing at 3a6339c); slow read 1.48 V on a working tree before MSB, not run since.

## dco_tune: the bands runs stalled at a band change at 4.8 ps
Cause: with the bands runs at 4.8 ps in place of 4.5 (12c31bf) ngspice stopped at a coarse code
change in both bands runs at typ ("Timestep too small; timestep = 6e-24", bands0 at 81.50 ns,
bands63 at 68.15 ns), and again with every change a third and two thirds of a step later
(7dd448b): not a rounding accident but the step, too long for the band change's edge.
Fix: the bands runs keep 4.5 ps (H_BANDS = H_SWEEP); the retry with the changes moved stays for a
rounding accident at a breakpoint.

most 1.39, 1.32 and 1.46 V at typ, slow and fast (signoff sim signoff/pll.toml blocks --corner C
-D parts=div_landing, 3a6339c's tree).

## seq: cold start over 100 us at fast on the extracted core once the gain was measured
Cause: the gain count (a long window, 17.2 us) came on top of a cold start whose LEARN and TRACK
re-locks each took two lock windows (the first spoilt by the pull-in after a jump): 101.6 us at
fast (blocks bench at 816891d).
Fix: open; a delayed window start (98.8 us) broke the temperature ramp at fast and was not kept
(doc/attempts/cold_start.md).

## dco_core: 4.0 GHz lay above the bank where fast transistors met wcs passives
Cause: the corners pair ss with wcs and ff with bcs, and no bench crossed them. An off coarse cell's
PMOS tie (1u/0.13u, gate at vss, source on the follower's copy of the tank node near 0.6 V) sits
near its threshold, so its inverted channel's gate capacitance on the switch node grows with ff,
supply and heat: the bank's top fell 96 MHz from ss to ff at wcs, 110 C, 1.14 V, and with
cap_cmim's wcs shift on top it read 3.9865 GHz at ff, 1.26 V, 110 C, coil Q 10, L x 1.01. The
fixed MOS (in inversion) was not the cause: 4 of its fingers fewer left that shift as it was.
Fix: ties 0.3u (the shift about 50 MHz), unit cap_cmim 1.74u for the same on-off step at slow, MCP
16 fingers to centre 4.0 GHz: 4.0355 GHz top, 3.9704 GHz bottom at the opposite crossing; bench
`xing` runs both crossings in CI (doc/attempts/xing.md). The weaker ties settle slower after units
turn off: 31 and 63 units at fine 63 took up to 1.43 and 1.5 times as long at slow, 1.17 at typ,
the same at fast (to 3 kHz, 1.2 ns windows after bands 31 -> 32 and 63 -> 64), so dco_tune's off
settle times at slow and typ are scaled by 1.5 and 1.17.

## dco_core: the lowest band in use at slow lost its last fine step under 40 kHz
Cause: the crossing fix moved the slow corner's band grid; the lowest band in use (3.90 GHz) read
37.0 kHz from fine 62 to 63 (the core before read 39.1 kHz at the same frequency, its grid had put
that band a little higher).
Fix: CF 3.2u (15.4 fF; 9.3 fF before): 47.1 kHz there, the fast corner's top band 148.9 kHz a unit
(signoff sim signoff/pll.toml blocks --corner typ,slow,fast -D parts=dco_tune,band_switch,stress
at 930e6b9).

## layout: a 0.3u PMOS's n-taps reached past its well (NW.e)
Cause: the well was drawn 0.31 um round the device alone; a 0.3u device's 0.6 um tap stood out of
it (508 NW.e faults).
Fix: the well encloses the device by 0.31 um and its taps by 0.24 um.

## dco_core: the fine step bulged over 150 kHz mid-code at fast
Cause: the tail's df/dC_tail peaks where the tail holds about half the bank, so with 64 equal units
the step per unit mid-code was 1.06 times the band's mean: 158.3 kHz at fast (band 41) and 150.5
at typ against 150. fine_step_max read only the bands' mean steps and the steps at the code's two
ends, so it read 148.9 kHz and passed.
Fix: dco_tune sweeps the highest band in use one unit at a time (row fine_step_sweep, counted in
fine_step_max); the units' W graded by groups of four, 0.49u mid-code, 0.55u and 0.58u at the
two ends: 144.8, 109.9 and 146.6 kHz at typ, slow and fast, fine_over_coarse 1.228 at slow
(clean-clone CI of c3a7838; doc/attempts/fine_step_max.md).

## layout: narrower fine units put the tail rail's vias too near their gate contacts (M1.b)
Cause: the M4 tail rail's via stacks sit at a fixed height over the units (their M1 top 0.465 um
above the active's bottom), while a unit's gate contact sits 0.14 um above its active's top:
at W 0.49 and 0.50u they were 0.165 um apart (64 faults).
Fix: the rail 0.245 um above the active's bottom (0.265 before): 0.185 um at 0.49u.

## model: the cold start at typ went over 100 us after the fine units were graded
Cause: the worst of the model's cold starts at typ read 99.92 us on the equal units and 100.94 on
the graded ones (clean-clone CI of c3a7838); the equal units read 100.71 when dco_tune's locate ran
in 8 runs in place of 1, and the graded core's band table with its fine gains scaled by 0.97 to
1.05 read 100.30 to 101.11: the figure moves by about 1 us with a few kHz on the band table, and
99.92 was one such draw.
Fix: open (pending row cold_start; the margin has to come from the 83.8 us of counting, DR-26).
