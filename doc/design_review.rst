Design review table
===================

The project's record of each finding of the design review of the plan (DR-1 to DR-7), of the
review of the first loop and the revised plan (DR-8 to DR-15), and of the second review's case
R2-1 (Design review of the plan; Review of the first loop and of the revised plan), and R3-1,
found by the device-stress bench: the failing
case, its severity, the fix or the reason for none, and the test or run that covers it.

Severity: **high**, the case breaks lock (or the start that leads to it); **medium**, it breaks a
binding row of the specification, or lets one go unmeasured; **low**, it costs only a margin.
"Built" marks a covering test or row that the project has; where its figure still misses,
``signoff/pending`` holds the finding's row with the figure.
Rows and benches are those of ``signoff/pll.toml``; tests are those of ``tests/``, run by
``make test`` and by ``make check``.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 31 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - DR-1
     - Every corner: the code swings 8 to 16 units with beta_acq 4 to 8, so a lock flag asking
       +-2 units never fires; lock, the gear shift and the fabric clock never come
     - high
     - Acquisition step set in ps a cycle (beta_acq x unit about 0.6 ps); latency under one cycle
       (DR-4); gear shift after a count of sign reversals; lock_det judges the integrator (DR-15)
     - Rows lock_typ and lock_cycles (bench ``loop``), at three corners in CI: built; the gear-shift case of the RTL bench (``tb/rtl``); row model_asserts (lock,
       TRACK, clk_en, limit cycle at most 4 ps): built; the lock-cycle extraction
       in ``tests/test_loop_measure.py``: built
   * - DR-2
     - Typical corner, target 36 MHz from the MSB trial: /32 counting resolves 16 LSB, the search
       ends 30 to 36 MHz off and no rule recovers it
     - high
     - Every decision resolved to 1/4 LSB or better by counting the /4 tap in a gated window;
       the residual counted and preset into the integrator; a counter check in TRACK raises loss
       of lock
     - Row cold_start (the model, worst over start phase and place in band, every corner): built; logic_bench case with a wrong band forced and recovered through loss of
       lock: built
   * - DR-3
     - Cold start: after the search the REF-DIV phase lies anywhere in +-4 ns; loss-of-lock rules
       fire in about 90 % of starts
     - high
     - ``div_rst`` released on REF fall, so the first DIV edge lands near REF; loss-of-lock rules
       armed in TRACK only; ACQUIRE has a cycle timeout
     - Row div_restart (bench ``blocks``, part ``div_bench``, every corner); the landing within
       0.3 ns of REF with the logic's delay and the model's assertion of no loss of lock in a cold
       start (rows cold_start, model_asserts): built; the landing misses 0.3 ns in the
       model at typ and slow (up to +0.68 ns): open in ``signoff/pending`` (DR-3)
   * - DR-4
     - In lock: logic clocked on REF rise samples ``early`` while the SR latch changes it, so
       flops of the integrator can take different decisions
     - high
     - The logic runs on REF fall and takes ``early`` in one flop there (``rtl/pi_filter.sv``);
       the flow constrains ``early`` from the detector's delay
     - The detector's decision delay, printed by part ``detector`` of bench ``blocks`` at each
       corner; the flow's timing rows flow_setup and flow_hold: not built (the logic's flow is not built yet)
   * - DR-5
     - Lock at 27 C, then the die warms: the fine range left is used up by 3 to 28 K of drift,
       and a new search sweeps the running fabric clock
     - high
     - Hysteretic band handover in TRACK, moving the integrator by the pair's measured step
       (DR-12); the fabric clock gated off (glitch-free enable in ``clk_buf``) before any search
     - Row model_asserts (the model's -40 to 110 C ramp: no loss of lock, at most 5 ps a
       handover) and the DCO's temperature slope in bench ``blocks``: built
   * - DR-6
     - Loop bench, any corner: presets from a DCO-alone sweep are 10 to 26 units off in the
       whole-loop deck, whose steps differ, and lock takes 41 to 50 cycles
     - medium
     - Presets taken in an open-loop segment of the same transistor deck, iterated to a residual
       of at most 0.5 unit
     - Row preset_residual (bench ``loop``), at three corners in CI: built; the
       preset-residual measurement in ``tests/test_loop_measure.py``: built
   * - DR-7
     - Slow corner, bands in use: the fine range is too short for the largest coarse step
       (fine_over_coarse missed with the plan's 105 kHz unit)
     - medium
     - Re-budgeted tank: coil L spread +-1 %, cap_cmim and wire load at most 40 % of the tank,
       unit aim 115 kHz with at most 1.25x spread, coarse bank of unit cells with per-bit
       switches, fine range over 63 steps
     - Rows cover_low, cover_high, band_overlap, fine_step_min, fine_step_max, fine_over_coarse
       (bench ``blocks``, part ``dco_tune``, every corner); the tuning measurements in
       ``tests/test_tuning_measure.py``
   * - DR-8
     - CI ran bench ``loop`` at typ only, so a change breaking lock at slow or fast would land;
       with every corner CI needed 276 CPU-minutes, over a 2-core machine's 2 hours
     - medium
     - Every corner of the loop in CI; the two-run form at slow and fast; KLU on transient decks;
       ``.ci/run`` within 200 CPU-minutes, printed; the full loop at every corner in ``make
       loop-corners``
     - Rows lock_cycles and preset_residual at three corners in CI, and ``.ci/run`` printing its
       CPU-minutes: built
   * - DR-9
     - Slow corner: a synchronous counter of kit flip-flops on the /4 tap misses its 1 ns cycle,
       and a count read while it ripples gives a wrong band decision
     - high
     - The counter's first bits a ripple counter, read only after the gate has closed and the
       ripple settled, handed to the REF domain by handshake
     - logic_bench search cases: built; the flow's timing rows with the counter's
       own clock: not built (the logic's flow is not built yet)
   * - DR-10
     - Detector with an ideal REF source: REF and DIV reach it with unlike edges, so the tie moves
       with corner and pd_offset misses at typ and slow
     - medium
     - Leaf cell ``ref_buf`` (the stages of ``div_drv``) fed through a 50 ohm source in every
       deck with REF; the fifth pd_offset attempt's skewed buffers and latch re-applied
     - Row pd_offset with ``ref_buf`` at three corners (bench ``pd_offset``) and the loop's
       settled static offset: built
   * - DR-11
     - Slow corner, smallest overlap 1.47 MHz: one count of the /4 tap is 1.03 MHz, so both counts
       one low pick a band that cannot reach the target; ACQUIRE rails and times out
     - high
     - The last decision and the residual resolved to 0.25 MHz or better; the band chosen by
       containment (predicted fine code furthest inside 0 to 63)
     - Row cold_start at slow with the target swept in 50 kHz steps across the worst pair's overlap;
       logic_bench case with both counts forced one low: built
   * - DR-12
     - Slow, in TRACK: a pair's step from two counts is 15 to 30 units off; a handover by it hits
       the phase by 234 ps and recovers in 9.3 us
     - medium
     - Each pair's step measured by the loop itself before clk_en and relearnt from the settled
       integrator after each handover; the model uses only what the logic measured
     - Row model_asserts (the ramp, at most 5 ps a handover, every corner); logic_bench case with
       a 15-unit estimate error corrected by the re-lock: built
   * - DR-13
     - A -6 ps detector tie alone gives step_match 19.4 to 20.2 %, while a model with two cycles of
       extra latency passes; at slow and fast the figure compares a model with a model
     - medium
     - The detector's tie measured in the loop's own deck and given to the model; at slow and fast
       the transistor loop from the worse sign's 20 ps step, 64 cycles; row code_match
     - Rows step_match and code_match (bench ``loop``, every corner) and the step-error and
       code-match measurements in ``tests/``: built
   * - DR-14
     - The plan's CI column summed to 205 CPU-minutes before the faults (225 with them), over the
       200 that a 2-core machine finishes in 2 hours
     - medium
     - A budget of 185 CPU-minutes, faults and test steps included; every part prints its time;
       pd_offset's previous decision by initial condition; ISF kicks at p and tail only
     - ``.ci/run`` on a clean clone printing each bench's CPU-minutes and the total, at most 200:
       built; the clean-clone run at a34056d used 169.9 CPU-minutes (blocks 73.6,
       loop 71.1 over the three corners; the rest of the signoff step 20.4; the DCO core 4.6).
       The run at fb0fe24 had used 213.3: each command bench started two ngspice where signoff
       counts it as one core, so the processes outnumbered the cores; one a bench now. Against
       the plan's lines, blocks is over its 60 and loop within its 75
   * - DR-15
     - In TRACK the integrator moves at most 32 x alpha_trk in 32 cycles, inside the +-2 window,
       so lock cannot fail; a 1 MHz step holds the sign for 530 cycles with lock still high
     - high
     - Lock needs the integrator's spread over 256 TRACK cycles within 2 units and no run of equal
       signs longer than about 100 cycles; either failure drops lock and raises loss of lock
     - Row model_asserts (no false drop over 10^5 cycles with seeded noise; a forced 5-unit step
       drops lock within about 150 cycles); logic_bench case for each rule: built
   * - R2-1
     - A synchronous restart cannot reset a ripple divider: the later stages see no edge, so the
       first DIV edge after a restart is not aligned
     - high
     - ``div2_tspc`` resets asynchronously to one state; ``div32`` retimes only the release to the
       DCO clock through two TSPC flops (``div_retime``)
     - Row div_restart (bench ``blocks``, part ``div_bench``: restarts from six divider states,
       every corner); the landing against REF stays with DR-3
   * - R3-1
     - Every corner, while oscillating: the fixed MOS tank capacitors (MCP, MCN: gate on the tank,
       channel at vss) carry the whole tank voltage across their thin oxide, 1.61 V (slow) to
       1.82 V (fast) peak, over the 1.5 V that the kit's sg13_lv model files state
       (blocks part ``stress``)
     - medium
     - Not fixed yet: it changes the tank, which must be re-centred before the core is drawn;
       the candidates are the capacitors' channel on a bias near the tank's mean, a stack of two,
       or a larger share of MIM within DR-7's 40 % (doc/failures.md)
     - Blocks part ``stress``: peak gate, gate-drain, gate-source and drain-source voltages of the
       pair and of the fixed and fine MOS capacitors at every corner, printed beside the kit's
       rating; open in ``signoff/pending`` (R3-1)
   * - DR-18
     - Slow process, -40 C, 1.14 V: the divider chain divides up to 4.494 GHz, 2 % over the
       4.4 GHz row and 7 % over the top band, with dco_buf's duty at 60 %; CI's slow corner
       (110 C) reads 5.37 GHz
     - medium
     - Not fixed yet: dco_buf's duty at cold and the first TSPC stage to be resized toward
       5.0 GHz there
     - A project row on the divider part alone at slow and -40 C (min 4.4 GHz): not built; open
       in ``signoff/pending`` (DR-18)
   * - DR-21
     - Slow library: each EVAL cycle of the band search does a 22-bit subtract, saturation, a mux
       and a 13 x 17 signed multiply, about 9.7 ns against 7.8 ns
     - medium
     - Not fixed yet: a shift-and-add product over several cycles, or held inputs and a proved
       multicycle path
     - The flow's setup slack at slow (row flow_setup) and a logic-bench case on the search's
       result: not built; open in ``signoff/pending`` (DR-21)
   * - DR-22
     - Preset mode, TRACK, then a restart: ``div_rst`` is a live mux of the state and a flop and
       can pulse one or two gates wide into the divider's asynchronous reset
     - high
     - Not fixed yet: ``div_rst`` from one flop, or both mux inputs agreeing through the change
     - A logic-bench case walking every state change that touches ``div_rst``: not built; open in
       ``signoff/pending`` (DR-22)
   * - DR-23
     - The fine lines launch on REF fall and must settle before REF rise; the accumulator to
       ``fine[0]`` maps to about 4.5 ns at the slow library, and the model takes zero delay
     - medium
     - Not fixed yet: the next code registered on the fall, only the sign mux and the decoder
       after it; the lines constrained against REF rise; the model given their delay
     - The flow's slack on the lines at slow; step_match and code_match at every corner: not
       built; open in ``signoff/pending`` (DR-23)
   * - DR-24
     - ``early`` reaches seven flops through the reversal count, so a metastable decision can be
       read two ways
     - medium
     - Not fixed yet: every use of the decision from the one flop that samples it
     - A logic-bench case with ``early`` changing at the sampling edge, and the flow's input
       constraint on ``early``: not built; open in ``signoff/pending`` (DR-24)
   * - DR-25
     - The model's first DIV edge after the restart into ACQUIRE lands up to +313 ps (typ),
       +689 ps (slow), -132 ps (fast) from REF
     - high
     - Not fixed yet: the logic lands the restart itself from the detector's sign over a few
       restarts (the die does not know its corner)
     - The model's landing within 0.3 ns at every corner on the register defaults: not built;
       open in ``signoff/pending`` (DR-3, DR-25)
   * - DR-26
     - Cold start is 95.0 us of 100 at fast
     - low
     - Not fixed yet: cold start's parts printed at every corner and the longest shortened to
       80 us or less at the worst corner
     - Row cold_start and its printed parts: the parts not built; open in ``signoff/pending``
       (DR-26)
   * - DR-28
     - The loop bench and the model program the gains and the band step's scale from each
       corner's measured unit gain, which a die does not know
     - high
     - Not fixed yet: the logic measures its fine gain itself and scales the gains from it; the
       benches run on the register defaults
     - Rows cold_start, model_asserts and the loop rows on the register defaults; a logic-bench
       case at 0.6 and 1.4 times the default gain: not built; open in ``signoff/pending``
       (DR-28)
   * - DR-29
     - The routed logic's clock tree would load the detector's REF (about 40 fF of route slows
       REF's edge and moves the tie by several ps)
     - medium
     - Not fixed yet: the logic takes REF from its own branch
     - pd_offset and the loop's tie with the branch in ``pll_top``; the flow's input delays: not
       built; open in ``signoff/pending`` (DR-29)
