Design review table
===================

The project's record of each finding of the design review of the plan (DR-1 to DR-7), of the
review of the first loop and the revised plan (DR-8 to DR-15), and of the second review's case
R2-1 (Design review of the plan; Review of the first loop and of the revised plan), R3-1,
found by the device-stress bench, and the review of the landed circuits and logic and of the
revised plan (DR-16 to DR-32; Review of the revised plan), and of this project's own review of
the DCO core's layout plan (LR-1 to LR-5; doc/review_layout.md), and of a crossing of
transistors against passives (X-1; doc/crossings.md), and of the fine step mid-code (FS-1): the
failing case, its severity, the fix or the reason for none, and the test or run that covers it.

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
       the transistor loop from the worse sign's 20 ps step, 40 to 64 cycles (stopped by count);
       row code_match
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
     - A cap_cmim (23 cells of 10u x 10u a node) in series with the MOS (205u x 0.5u), whose gate
       node sits at 0.8 vdd through rppd 4.5 kohm from a divider decoupled by 100 pF: the MOS
       takes 0.7 of the swing and stays in inversion over it, within the rating; in inversion it
       moves little with the MOS corner (DR-31); the bias's settling and its noise through the MOS's
       slope are measured (part bias_tail, phase-noise group cfix_mod)
     - Blocks part ``stress``: peak gate, gate-drain, gate-source and drain-source voltages of the
       pair and of the fixed and fine MOS capacitors at every corner, printed beside the kit's
       rating (``vpk_cfix_g_v``, ``vmin_cfix_gs_v``): built
   * - DR-16
     - Fast corner, tank peaking at vdd + 0.58 V: with a bit on, the PMOS tie from the tank node
       to the grounded switch node had 1.83 V drain-source and a forward-biased drain junction;
       with a bit off, the switch nodes sat at vdd_dco and peaked near 1.65 V, the gate-drain of
       the series switch and the shunts
     - medium
     - Each off switch node is tied by a PMOS (gate on the bit's driven line, bulk on its source)
       to a source-follower copy of its own tank node (tpp, tpn: the tank node's swing one VGS
       under vdd_dco), so the off node sits near 0.6 V and swings with the cell's divided-off
       part; with the bit on the tie is off between a grounded node and tpp
     - Blocks part ``stress``: the series switch, the shunts, the ties and the followers of every
       bit, on and off, in the lowest and highest band in use, with the junctions' forward bias,
       printed against the kit's rating at every corner (``vpk_bank_max_v``, ``bank_margin_v``,
       ``vfwd_bank_max_v``): built
   * - DR-17
     - Fast corner: band 0 at fine 32 reached 4.141 GHz, 1 % over 4.1 GHz, and the coverage rows
       could not show the bank's reach; a comment claimed a 4.26 GHz top band
     - medium
     - The range ends printed at every corner (``range_top_ghz``: band 0 at fine 63;
       ``range_bottom_ghz``: band 127 at fine 0); the fixed capacitance sized so that they reach
       at least 25 MHz beyond 4.1 and 3.9 GHz at every corner on the schematic, with
       fine_over_coarse kept at slow
     - Blocks part ``dco_tune`` (``range_top_ghz``, ``range_bottom_ghz``) and rows cover_low,
       cover_high and fine_over_coarse at every corner: built. On the extracted core (8 fixed
       cells, 2e3be16): range 3.8560 to 4.1317 (typ), 3.7662 to 4.1017 (slow), 3.9403 to 4.1574
       GHz (fast); fine_over_coarse 1.278 at slow; cover_low missed at fast and the 25 MHz
       missed at slow and fast (``signoff/pending``; ``doc/attempts/recentre.md``,
       ``doc/attempts/cover_low.md``)
   * - DR-18
     - Slow process, -40 C, 1.14 V: the divider chain divides up to 4.494 GHz, 2 % over the
       4.4 GHz row and 7 % over the top band, with dco_buf's duty at 60 %; CI's slow corner
       (110 C) reads 5.37 GHz
     - medium
     - Not fixed yet: dco_buf's duty at cold and the first TSPC stage to be resized toward
       5.0 GHz there
     - A project row on the divider part alone at slow and -40 C (min 4.4 GHz): not built; open
       in ``signoff/pending`` (DR-18)
   * - DR-19
     - Bit 6 carries about 0.55 pF of switch gate, driven in every deck by an ideal bridge with
       10 ps edges
     - medium
     - A driver for each coarse bit inside the core on vdd_dco, scaled with its load
     - The core's netlist with the drivers in every deck; blocks part ``band_switch`` (the bits'
       edges and skew through the latch and drivers); the band search's settle wait against the
       measured settling: built; the core's LVS once it is drawn
   * - DR-20
     - dco_buf's C1 was said to pass 0.8 of the swing, its last stage to have ng=2 (MP4A/B have
       4); MCP's comment named a band centre and top band that the run did not measure
     - low
     - Each comment says what its device is: C1 passes 0.67 of the swing (37.5 fF against the
       first gate's 17.6 fF and 2 fF of wire; a 4 GHz, 0.55 V sine through the cell at typ read
       0.674); stage 4's PMOS has four fingers; the fixed capacitance's comments name the devices,
       and the run figures stand in ``doc/attempts/fixed_cap.md``
     - Read at the next review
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
   * - DR-27
     - Slow process, -40 C, 1.14 V: the loop deck found no operating point (singular matrix at a
       TSPC dynamic node, then at iref)
     - medium
     - ``.option rshunt=1e11`` (10 pA a volt on every node) in the loop's decks and div_bench's;
       1e12 hung the fast corner's operating point (``doc/failures.md``)
     - The loop bench at slow, -40 C, 1.14 V, run once outside CI and recorded in
       ``doc/crossings.md``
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
   * - DR-30
     - Slow corner, TRACK, band 63 to 64: six bits fall and one rises; separate flops, routes and
       drivers of unequal depth skew the bits, each 50 ps adding about 2.8 ps to a handover
     - medium
     - The seven bits pass one latch in the core, transparent while ``cclk`` is high (``cclk``
       from its own copy of ref_buf in ``pll_top``, so the detector's REF load is unchanged): the
       logic launches on REF fall, the latch passes all seven bits together at REF rise into
       drivers of equal depth and fan-out; the model takes the coarse code at REF rise plus the
       measured effective delay
     - Blocks part ``band_switch``: one 63 to 64 switch through the latch at every corner, its
       phase step, effective delay, skew and settling printed, the delay given to the model;
       the model's handover assertion (ramp scenario, at most 5 ps): built. On the extracted core:
       phase step 8.28, 11.08, 5.98 ps, skew 79, 115, 56 ps (typ, slow, fast;
       ``doc/extracted_core.md``); the ramp assertion fails at typ and slow (21.6, 24.5 ps: the
       drawn bank's 63/64 carry steps 0.3 to 0.46 of the mean; ``signoff/pending``)
   * - DR-31
     - An all-MIM fixed tank capacitance would move about 85 fF a node with the capacitor
       corner, with nothing to offset it, widening the bands' spread past what coverage and
       fine_over_coarse allow
     - medium
     - The fixed capacitance is a cap_cmim in series with a MOS whose gate node is biased in
       inversion (0.8 vdd, decoupled): the series MOS passes about a tenth of cap_cmim's shift and
       moves little with the MOS corner itself; it offsets neither (X-1); the range ends are
       printed at three corners
     - Blocks part ``dco_tune`` (range ends) and rows cover_low, cover_high and
       fine_over_coarse at every corner: built
   * - DR-32
     - The CI run of d5d24da took 169.9 and 201.0 CPU-minutes on two machines of this kind, with
       nothing left for the extracted core, the flow and the pushing bench
     - medium
     - The loop at typ in the two-run form like slow and fast (``make loop`` keeps the full form),
       a 9-cycle tie sweep, pd_offset's second search bracketed by the first, div_bench's fmax
       runs over 2 DIV periods; the coarse latch and drivers a few devices a bit; the bias-tail
       and Cfixed runs outside CI (``make bias-tail``, ``make cfixed-sweep``); the loop's closed,
       tie and preset runs stopped by count once their figures are in hand; dco_tune's sweeps at
       4.5 ps, 16 ISF kicks a node, the .noise decks without the direct Newton attempt; the model
       in Verilator; ``doc/attempts/ci_budget.md``, ``doc/cpu_budget.md``
     - ``.ci/run`` prints each step's and each bench's CPU-minutes and the total: 170.0 on a
       clean clone at 7e5ee8b (8 cores), against 194.6 at 3106e8c. The extracted core:
       ``make extract`` prints its counts (2568 devices, 1471 wiring capacitors, 207 nodes; 328
       instances simulated, edge fingers joined, a deck 1.15 times the schematic's); phase_noise
       at 10 frozen phases. The whole on the extracted core: 200.3 at 1c2709c (dco_tune's bands
       run twice at fast, and a fault whose clean copy could not run); with dco_tune's bands
       predicted from locate's own fine range and that fault moved to LVS, 182.9 on a clean clone
       of ad7c7ae (blocks 35.4 / 31.8 / 36.4, loop 19.2 / 20.6 / 22.8 at typ / slow / fast;
       ``doc/cpu_budget.md``): within 200, 2.9 over the 180 aimed
   * - LR-1
     - The extraction writes the tail's whole Metal1 area and perimeter (178.1 um2, 1445.7 um) as the
       source area of the first fine MOS capacitor (source and drain both on the tail): a 179 fF
       junction that the layout does not have, which halved the fine range at slow
     - high
     - The project's merged netlist (``layout/merge_parallel.py``) sets a tied source's area to 0,
       as Magic writes it on the 63 other units, and every bench simulates that netlist; the
       extraction itself is signoff's (``signoff/pending``, a ``tool:`` row)
     - ``tests/test_merge_parallel.py`` (case: a tied source with its node's area): built;
       ``make extract`` prints "2 tied source/drain areas set to 0" (the tail's and vss's)
   * - LR-2
     - The drawn tail carried 156 fF of wiring (the fine rows' M2 rails beside vdd and the gate
       lines) on top of CF's 100 fF, where the schematic was sized for 120 fF: fine_over_coarse
       at slow about 1.10 even without LR-1
     - high
     - One M4 rail a row over the MOS capacitors, no stubs: 110.8 fF of wiring; CF cut to 2.44 um
       (9.3 fF): 120 fF drawn (``doc/attempts/tail_wiring.md``)
     - Blocks part ``dco_tune`` on the extracted core, rows fine_over_coarse (1.278 at slow) and
       fine_step_min (43.3 kHz at slow) at 2e3be16: built; fine_step_max missed at typ
       (152.5 kHz; ``signoff/pending``)
   * - LR-3
     - The budget at a carry is set at slow: about 0.09 LSB of systematic error (1.1 fF on each of
       sa6, sb6) after the MIMs' own mismatch (3 sigma 0.21 LSB at 63/64); the multi-finger bank
       left holes of 2.6 to 5.4 MHz at the carries
     - medium
     - The bank as 127 identical unit cells (one procedure, ``cunit``), 2.9 to 3.95 fF of
       switch-node wiring a unit on every bit within 0.2 fF; an empty end slot drawn like a unit's
       neighbour. Not yet: a symmetric row order about bit 6's centroid
     - Blocks part ``dco_tune`` on the extracted core (band_overlap_min 3.88, 1.29, 4.78 MHz at
       typ, slow, fast at 2e3be16; carries 0.29 to 1.12 mean steps at d08f1ef,
       ``doc/attempts/recentre.md``): built; the
       carries with the kit's MIM mismatch: not built (``signoff/pending``)
   * - LR-4
     - The reach must span about 3.811 to 4.131 GHz at typ for 3.875 to 4.125 at every corner, and
       the extracted wiring does not move with the cap corner (about 15 and 12 MHz left out)
     - medium
     - Re-centred on the extracted core (8 fixed cells): 3.856 to 4.132 GHz at typ, but the
       span at fast is 217 MHz: cover_low missed at fast (3.9403 GHz). The extraction's corner is
       signoff's (``tool:`` row)
     - Blocks part ``dco_tune`` (range_top_ghz, range_bottom_ghz) at every corner on the extracted
       core; rows cover_low, cover_high: built, cover_low in ``signoff/pending``
   * - LR-5
     - The tank strips' and buses' series resistance (about 4 % of Q at slow, unequal between outp
       and outn) is not in a capacitance-only extraction
     - low
     - Not yet: feed each MIM band from its middle, mirrored; the resistance in the phase-noise
       deck
     - Not built (``signoff/pending``)
   * - X-1
     - ff against wcs passives, 1.26 V, 110 C: the bank's top 3.986 GHz, 4.0 GHz out of reach
     - high
     - Off-state ties 0.3u (their gate capacitance moved with the MOS corner); units 1.74u; MCP
       16 fingers
     - Rows xing_top, xing_bottom, xing_reach_fast, xing_reach_slow (bench ``xing``): built
   * - FS-1
     - Equal fine units: the step mid-code read 158.3 kHz at fast, over 150
     - medium
     - Unit widths graded by groups of four, 0.49u mid-code, 0.55u and 0.58u at the two ends
     - Rows fine_step_max, fine_step_sweep (``dco_tune``'s sweep): built
