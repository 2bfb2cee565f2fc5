# Tool notes of the project

What this project measured about its tools, each with the run that showed it. Commands of the
form `signoff sim build/dev/NAME.toml ...` run a private configuration written by tb/devconf.py
(the sign-off configuration narrowed to the cells and benches at hand); NAME only keeps runs apart.

## ngspice 45: KLU against the default solver on the loop deck

The default direct solver of ngspice 45 here is Sparse 1.3 (the log says "Using SPARSE 1.3 as
Direct Linear Solver"); `.option klu` in the deck selects KLU, and the log then says "Using KLU as
Direct Linear Solver" (the loop bench fails a run whose log does not name the solver it asked for).
The kit's own `.spiceinit` leaves KLU off ("KLU solver still do not work correctly for every
simulation").

Measured on one closed-loop deck of the loop bench (the +20 ps step at typ, 64 reference cycles,
every block the real cell, trap, 5 ps maximum step), the same deck run twice at once, with and
without `.option klu`: `python3 tb/loop.py --klu-compare` through `signoff sim build/dev/loop.toml
loop --corner typ -D "loopform=ci --klu-compare"`, the working tree at commit 6344c8c, uncommitted.

| Solver | CPU-minutes | Time points | Initial error | Lock cycle | Final mean | Power | Duty |
|---|---|---|---|---|---|---|---|
| KLU | 14.00 | 108,090 | +20.574 ps | 22 | -0.127 ps | 6.5457 mW | 50.3843 % |
| Sparse 1.3 | 14.28 | 108,080 | +20.575 ps | 22 | -0.492 ps | 6.5448 mW | 50.3844 % |

KLU is 2 % faster on this deck (the cost is in the device models, about 8 ms a time point, not in
the solver), and the row figures agree: the same lock cycle, power within 0.02 %, duty within
0.0001 %. The per-cycle errors agree until the loop reaches its bang-bang limit cycle, then differ
by up to 1.27 ps (a decision taken the other way at the tie changes the limit cycle's phase; the
fine codes then differ by a unit at some cycles). The loop bench uses KLU on its transient decks;
never on `.noise` (the shared tool notes).

## ngspice 45: ideal delay lines in a closed-loop deck

A lossless transmission line (`T` element) used as an ideal delay in the behavioural stand-ins
stalled a 64-cycle closed-loop run at one time point (426.168 ns, about 150 ps after a REF fall,
as the fine lines moved): the run went on printing the same time for 16 CPU-minutes without an
error. A delay built as a sharp timer instead moved every edge onto the time grid (1 ps of
period jitter at a 2.5 ps step). The stand-ins now delay through linear RC ladders (timing kept
between time points) or, for the divider's delay, through the stand-in DCO's output phase
(doc/failures.md).

## ngspice 45: cost of the loop deck

About 8.6 ms of CPU a time point at the 5 ps maximum step on the whole transistor deck (about
1.6 CPU-seconds a simulated ns at typ): a 64-cycle closed run (533 ns) costs about 14
CPU-minutes, an open-loop preset run (37 ns) about 1 CPU-minute. The cost grows with simulated
time only; the bench's cuts are in simulated time (shorter preset runs, fewer of them, a shorter
tie sweep, one transistor run at slow and fast).

## ngspice 45: cost of the DCO tuning decks (part dco_tune)

The DCO deck (dco_core, coil, bias_mirror, dco_buf; about 260 PSP instances) spends 93 % of its
analysis in the device load (a 39 ns deck at typ, trap at 2.5 ps: 76.9 of 82.3 s; factor 2.2 s,
solve 0.8 s), with 3.0 Newton iterations a time point. `.option klu` reads the same frequencies in
the same time (57.4 against 57.3 CPU-s); reltol 2e-3 or 5e-3, abstol, vntol, chgtol and bypass
leave the iterations within 1.5 %. Only fewer time points cut the cost: 4 ps took 0.65 of the
2.5 ps time (3.2 iterations a point). The trapezoidal warp of the frequency at 4 ps follows the
rule's relation for an LC, f_sim = atan(pi f h)/(pi h), within 2 % (547 ppm read, 539 ppm from the
relation at 4.1 GHz, typ). Measured on copies of the part's decks with `ngspice -b` and `rusage
all`, the working tree at d78024c, uncommitted.

## signoff sim: one corner's run empties the configuration's whole run folder

`signoff sim CONFIG BENCH --corner C` empties `build/signoff/NAME.sim.BENCH/` first, the other
corners' run folders with it: a second corner started under the same configuration name deletes
the first one's waveforms, loop_params.json and lock_transient.csv (even while it runs). Corners
run at once, or kept side by side, need configurations of their own names (build/dev/loop_typ.toml,
loop_slow.toml, loop_fast.toml: copies of the loop bench with `name = "dev-loop-C"`).
