"""Part dco_tune of the `blocks` bench: band and fine sweeps of the DCO at this corner.

One deck is one transient of spice/dco.spice (dco_core + coil + bias_mirror) with its tank loaded by
the real dco_buf when that cell is in this run's netlist (its vdd_ck through 1 ohm and 20 pF; else a
30 fF cparasitic a node), the codes held per segment (settle, then measure).  Frequency comes from
the rising zero crossings of v(outp)-v(outn), each the root of the cubic through the four samples
around it, averaged over the segment's measuring window.  Trap at a fixed step H_SWEEP = 4.5 ps
(T/55 at 4.0 GHz, T/53.3 at 4.17 GHz, the highest frequency any of this part's runs reads; every
window is checked for MIN_STEPS = 50 steps a cycle, the tool notes' least for frequency; H_TUNE =
4.0 ps serves band_switch, dco_temp, tb/core.py and tb/model_quick.py, and _tran's default H =
2.5 ps, checked for 80, the callers that ask no step).  The step is the cost of this part: nine tenths of each run's time is the
devices' evaluation (three Newton iterations a step whatever reltol, abstol or vntol; KLU reads the
same figures in the same time), so the time goes with the number of steps.  The trapezoidal rule
turns an LC tone of w into one of (2/h) atan(w h/2), about (w h)^2/12 lower: 0.084 % (3.4 MHz) at
4.0 GHz at 4 ps, 0.033 % at 2.5 ps.  Every frequency this part reads is taken back through that
relation (_unwarp: f = tan(pi f_sim h)/(pi h)), so that its figures do not hang on the step: a 4 ps
run of two bands (typ) read 547 and 498 ppm below a 2.5 ps run, the relation 539 and 487 ppm, so
the unwarped figures of the two steps agree within 12 ppm (50 kHz).  Differences of frequencies
keep a part of the warp that the relation does not hold: the fine units sit on the tail, at 2 f0,
and the local fine step read 0.9 % lower at 4 ps than at 2.5 ps (82.56 -> 81.81 kHz a unit), 0.65 %
after unwarping; 4.5 ps in place of 4 ps (11 % fewer steps) lowers the local steps by up to 0.6 kHz
more (0.8 %, within the 1 kHz a local step needs, below; "CPU budget of the blocks bench" has the
figures of both steps).  Figures of the former runs (2.5 ps, not unwarped) read 0.033 % (1.3 MHz) lower in
cover_low and cover_high than these.

Settle times (SETTLE_AT, one set a corner; at any other condition the largest of each): from
1.2 ns windows after each kind of change against a line fitted over the last 5 ns of 16 ns holds
(the drift fitted out), at fine 0 and at fine 63, bands 22 to 32, 63 and 64:
  off + tau_off ln(n) after a band change that turns n coarse units off: the switch nodes pump back
    to their level through the weak pull-ups; within 3 kHz at slow: 1 unit 4.75 ns, 7 units 6.25
    ns, 63 units 8.25 ns (fine 63); at typ 2.25, 4.75 and 6.25 ns; at fast 2.75, 4.5, 6.25 ns;
  on + tau_on ln(n) after one that turns n units on and none off: within 3 kHz 0.5 to 1.5 ns for
    one unit, 2.75 (slow) to 4.25 ns (fast, fine 63) for 31;
  fine after a fine change of many units: 0 to 63 units read -120 kHz at 2 ns, within 3 kHz at
    5 ns (typ);
  fine1 after a fine change of one unit (fast): within 0.3 kHz;
  start after the start-up kick of each run: within 1 kHz, 4.75 (slow) to 6.25 ns (fast, fine 63).
The settle times of SETTLE_DEFAULT (the set this part used at every corner before) are short of
these at fast (on 31 units at fine 63: 4.25 ns against 3.72) and at slow (off 63 units at fine 63:
8.25 ns against 8.19).
The start-up also charges the tail mirror's gate filter (bias_mirror, some 400 ns), and the
frequency then drifts up by 0.2 to 0.3 kHz a ns at slow and 0.5 to 0.8 kHz a ns at typ and fast.
No measurement pairs two codes across a large fine change or across runs: each band's fine 0 and
fine 63 come from two runs with the same bands at the same times (their drift cancels in the range),
neighbouring bands are some 4 ns apart in one run (up to 3 kHz of drift), and each local step is
f(B) - (f(A) + f(A'))/2 in the order A, B, A', which cancels a linear drift.  Windows are
MEAS_TUNE = 1.05 ns in the bands and ends runs and MEAS = 1.2 ns in locate, each less two steps
before the next change (at least 3 whole cycles down to 3.84 and 3.36 GHz): the cubic crossings
leave 0.02 kHz rms on a 1 ns window at 2.5 ps (linear ones left 2.5 kHz), but a crossing whose
four samples reach past a code source's breakpoint (written twice, then a short step) erred by up
to 2.5 ps: the samples of a repeated time are dropped and no window reaches its segment's end.  The figures need about 5 kHz on a band's frequency (0.3 %
of the smallest overlap, 0.15 % of a coarse step) and 1 kHz on a local step (1 % of it).

Runs (at most common.jobs() ngspice at once; within a run the bands rise in code, so that half the
band changes only turn units on):
  locate  every 16th band and the top band at fine 32, in common.jobs() runs, to place the bands
          in use; after band 0's segment band 0 at fine 63, after band 127's band 127 at fine 0
          (the range ends, each after a fine change: SETTLE_FINE, about 12 ns more in all);
  bands   two runs, fine 0 and fine 63, of each band predicted in use (its fine-32 frequency,
          interpolated from locate, within the predicted half fine range of 3.9-4.1 GHz: _predict)
          and one band
          beyond each side, to see the edge of the set; should the bands in use reach an edge of
          the measured set, both runs are made again with EXTEND more bands on that side (a run of
          the new bands alone would start fresh, 60 kHz of drift away from their neighbours at
          slow), and the part fails if they still reach it;
  ends    the local steps fine 0 -> 1 (run ends0) and 62 -> 63 (run ends63) at the lowest and then
          the highest band in use (A, B, A', each A SETTLE_ENDS longer); then, in ends63, fine 32 of
          the band nearest 4.0 GHz for power, amplitude, tail voltage and the frequency of ceff;
  sweep   the highest band in use (where the steps are largest), fine 0 to 63 one unit at a
          time, SETTLE_SWEEP a code (SETTLE_SWEEP0 more before fine 0): a staircase of like
          steps, whose settling error is alike in each reading and cancels in their differences
          (fast, band 40 at 833dbf3: every 5-unit mean of a rising sweep at 1.0 ns a code within
          0.94 kHz of the mean of a rising and a falling sweep at 4 ns, the largest 158.5 against
          158.3 kHz; at 0.75 ns within 1.4 kHz);
  tailc   small-signal capacitance of the tail node at 2 f0 with fine code 0 and 63, at the
          tail's mean voltage from the transient (dco_core's copy with its tail made a port);
Figures: cover_low_ghz, cover_high_ghz (the ends of the unbroken union of the measured bands' fine
ranges that holds 4.0 GHz: the measured set ends one band beyond the bands in use, so these read at
most a band past 3.9 and 4.1 GHz, not the reach of the whole bank), band_overlap_min_mhz,
fine_step_min_khz, fine_step_max_khz (the largest of the bands' mean steps, the local steps and
the sweep's largest mean over SWEEP_UNITS adjacent units: the tail's df/dC_tail peaks mid-code,
where neither the means nor the ends see it), fine_over_coarse (smallest fine range over the
largest coarse step; a coarse step is the mean of the band-to-band steps at fine 0 and at fine 63),
fine_step_sweep_khz, fine_step_sweep_at (its first step's code) and fine_step_single_khz (the
sweep's largest single step, with one reading's scatter),
ceff_step_af, desens_factor, and of its own dco_power_mw, dco_amp_vpk (differential peak),
dco_tail_v (these three at fine 32 of the band nearest 4.0 GHz: the band whose fine range has its
midpoint nearest), fine_gain_khz (signed: kHz a unit as the code rises, that band), fine_spread
(largest over smallest mean step over the bands in use), mim_frac_low (the coarse cells' cap_cmim
plus wire load over the tank at band 127, from the simulated netlist's sizes and wiring capacitors
(tank_loads); the fixed capacitance's series cap_cmim is not counted: its weight in the corner
shift shows in the range ends),
bands_in_use, band_top_ghz and band_bottom_ghz (bands 0 and 127 at fine 32), range_top_ghz and
range_bottom_ghz (the bank's reach: band 0 at fine 63, band 127 at fine 0; DR-17).
Per-band data: dco_tune/bands.csv (and locate.csv) in the run folder, read by tb/plot_tuning.py;
the sweep's codes: dco_tune/sweep.csv.
The fixed capacitance's bias tail after a band change is part bias_tail (tb/bias_tail.py, outside
the default parts), which uses _bias_tail below.
"""
import csv
import math
import os
import re

import numpy as np

import common
import extracted_names

H = 2.5e-12            # fixed trap step of _tran by default (tb/core.py, tb/dco_temp.py): 100 a cycle at 4 GHz
H_TUNE = 4.0e-12       # fixed trap step of the other parts' DCO runs (band_switch, dco_temp, core.py,
                       # model_quick.py): 62 a cycle at 4.0 GHz, 50 at 5 GHz
H_SWEEP = 4.5e-12      # fixed trap step of this part's own sweeps: 55 a cycle at 4.0 GHz, 53.3 at 4.17
                       # GHz (the highest any of its runs reads: band 0 at fine 63, fast)
F_CHECK = 5.0e9        # every window holds at least the steps of a 5 GHz cycle at its run's step, and
MIN_STEPS = 50         # at least MIN_STEPS, the tool notes' least for frequency (_min_steps): 80 at H,
                       # 50 at H_TUNE and H_SWEEP
MIN_CYCLES = 3         # whole cycles every measuring window must hold (locate, ends)
H_BANDS = H_SWEEP      # the bands runs' step (4.8 ps stalled at a band change at typ: doc/failures.md)
MEAS_BANDS = 1.05e-9   # the bands runs' window, as MEAS_TUNE (0.8 ns moved the largest coarse step
                       # by 4.3 kHz at typ: doc/attempts/ci_budget.md)
MIN_CYCLES_BANDS = MIN_CYCLES
NFINE = 64
F_LO, F_HI, F_MID = 3.9e9, 4.1e9, 4.0e9
HALF_MARGIN = 1.2      # the predicted half fine range: the larger of locate's two halves, 20 % more
EXTEND = 2             # bands added on a side whose edge the bands in use reach
EDGE = 20e-12          # rise/fall of the code sources
MEAS = 1.2e-9          # measuring window: 4.5 to 5 cycles, so at least 3 whole ones (down to 3.33 GHz)
MEAS_TUNE = 1.05e-9    # the bands and ends runs' window (less 2 steps): 4 cycles at 3.84 GHz, 3 whole
                       # (their bands read 3.87 GHz or more); locate keeps MEAS (band 127, 3.76 GHz at slow)
SETTLE_START = 6e-9    # first segment of a run, from the .ic kick at t = 0 (fast: within 1 kHz)
SETTLE_ON = 2.0e-9     # band change that turns one coarse unit on (typ, fast: within 3 kHz) ...
TAU_ON = 0.5e-9        # ... and this much more for each e-fold of units turned on
SETTLE_OFF = 5.0e-9    # band change that turns one unit off (slow: within 3 kHz) ...
TAU_OFF = 0.77e-9      # ... and this much more for each e-fold of units turned off
SETTLE_FINE = 5.0e-9   # fine change of many units (typ, fast: within 3 kHz); only before fine 32
SETTLE_FINE1 = 4.0e-9  # fine change of one unit, the local steps (fast: within 0.3 kHz)
SETTLE_ENDS = 2.0e-9   # more before a local step's first A, whose error halves into the step
                       # (start + 2 ns after the start: within 0.3 kHz at each corner)
SWEEP_UNITS = 5        # the sweep's figure: the largest mean step over this many adjacent units
SETTLE_SWEEP = 1.0e-9  # hold after each one-unit change of the sweep (a staircase of like steps)
SETTLE_SWEEP0 = 10e-9  # more before the sweep's first code, after the start-up kick
SETTLE_DEFAULT = dict(start=SETTLE_START, on=SETTLE_ON, tau_on=TAU_ON, off=SETTLE_OFF, tau_off=TAU_OFF,
                      fine=SETTLE_FINE, fine1=SETTLE_FINE1)   # _tran's default (tb/core.py, tb/dco_temp.py)
# This part's settle times at each corner (name, temp, vdd, coil Q, coil L scale), in ns.  The off
# times of typ and slow are those read below times 1.17 and 1.5: the off ties of 0.3u (1u when they
# were read) lengthened the settle after turning 31 and 63 units off at fine 63 by up to 1.17 (typ)
# and 1.5 times (slow), not at fast (1.2 ns windows back to back after bands 31 -> 32 and 63 -> 64,
# against a line through the last 12 ns of 26 ns holds; doc/failures.md).  The time
# to within 3 kHz (1 kHz for start) read from 1.2 ns windows after each change against a line fitted
# over 10-14.8 ns of a 16 ns hold, at fine 0 and at fine 63 (both), plus at least 0.25 ns, on a
# 0.25 ns grid.  Band changes read: on 1, 3, 31 units; off 1, 3, 7, 31, 63 units (bands 22..32, 63,
# 64); the line a + tau ln(n) lies above every reading.  fine (many units) and fine1 (one unit; the
# local steps need 0.3 kHz, below this method's 0.3-0.5 kHz scatter) stay at least SETTLE_DEFAULT's.
_ns = 1e-9
SETTLE_AT = {
    # typ: on 1 unit 1.25, 3: 1.75, 31: 3.5; off 1: 2.25, 3: 3.75 (fine 63), 7: 4.75, 31: 5.75,
    # 63: 6.25; start 5.0; fine 0->63 5.0, 63->0 4.5
    ("typ", 27.0, 1.2, 11.0, 1.0): dict(start=5.25 * _ns, on=1.5 * _ns, tau_on=0.7 * _ns, off=3.5 * _ns,
                                        tau_off=1.23 * _ns, fine=5.0 * _ns, fine1=4.0 * _ns),
    # slow: on 1: 0.5, 3: 0.5, 31: 2.75; off 1: 4.75, 3: 5.75, 7: 6.25, 31: 7.5, 63: 8.25 (fine 63);
    # start 4.75; fine 3.25
    ("slow", 110.0, 1.14, 10.0, 1.01): dict(start=5.0 * _ns, on=0.75 * _ns, tau_on=0.7 * _ns, off=7.5 * _ns,
                                            tau_off=1.28 * _ns, fine=5.0 * _ns, fine1=4.0 * _ns),
    # fast: on 1: 1.5, 3: 2.75, 31: 4.25 (fine 63); off 1: 2.75, 3: 3.75, 7: 4.5, 31: 5.5, 63: 6.25;
    # start 6.25 (fine 63); fine 4.5
    ("fast", -40.0, 1.26, 12.0, 0.99): dict(start=6.5 * _ns, on=1.75 * _ns, tau_on=1.15 * _ns, off=3.0 * _ns,
                                            tau_off=0.91 * _ns, fine=5.0 * _ns, fine1=4.0 * _ns),
}
# any other condition: each time the largest of the corners' and SETTLE_DEFAULT's
SETTLE_WORST = {k: max([SETTLE_DEFAULT[k]] + [v[k] for v in SETTLE_AT.values()]) for k in SETTLE_DEFAULT}


def settle_times(c):
    """The settle times measured at this corner (SETTLE_AT), or the worst over the corners at any
    other condition (a crossing of the corners' ranges, another temperature)."""
    key = (c["name"], float(c["temp"]), float(c["vdd"]), float(c["coil_q"]), float(c["coil_lscale"]))
    return SETTLE_AT.get(key, SETTLE_WORST)


def _unwarp(f, h):
    """The frequency f (Hz) read from a trapezoidal run at the fixed step h, with the rule's warp of
    an LC taken out: the rule turns a tone of w into one of (2/h) atan(w h/2), so w = (2/h)
    tan(w_sim h/2), that is f = tan(pi f_sim h)/(pi h) (about f_sim (1 + (w h)^2/12))."""
    return math.tan(math.pi * f * h) / (math.pi * h)


def _min_steps(h):
    """Least steps a cycle a window at the step h must hold: those of a cycle at F_CHECK, and at
    least MIN_STEPS."""
    return max(MIN_STEPS, int(round(1.0 / (h * F_CHECK))))


def _coil_l(c):
    """Differential inductance of spice/coil.spice at this corner (its ldiff parameter x coil_lscale)."""
    text = open(os.path.join(common.ROOT, "spice", "coil.spice")).read()
    m = re.search(r"^\.param\s+ldiff\s*=\s*\{\s*([0-9.]+)n\s*\*\s*coil_lscale\s*\}", text, re.M)
    if not m:
        raise common.BenchError("spice/coil.spice: no '.param ldiff = {Xn*coil_lscale}' line")
    return float(m.group(1)) * 1e-9 * c["coil_lscale"]


def _netlist_text(c):
    return open(c["netlist"]).read()


def _has_cell(c, name):
    return re.search(r"^\.subckt\s+%s\s" % name, _netlist_text(c), re.M | re.I) is not None


def _load_lines(c):
    """The tank's load: the real dco_buf when it is in this run's cells, else the 30 fF stand-ins."""
    if _has_cell(c, "dco_buf"):
        # the buffer's supply through 1 ohm and 20 pF of decoupling: an ideal source straight on its
        # switching inverters stalled the slow-corner transient ("timestep too small" at vck#branch)
        return ("Vck vck 0 {vdd}\n"
                "Rck vck vdd_ck 1\n"
                "Cck vdd_ck 0 20p\n"
                "Xbuf outp outn bufo bufob vdd_ck 0 dco_buf\n"), "dco_buf"
    return ("XCLp outp 0 cparasitic C=30f\n"
            "XCLn outn 0 cparasitic C=30f\n"), "30fF"


def _pwl(points):
    """PWL text of a held-value waveform: points is [(t_start, value)], edges of EDGE."""
    out = [(0.0, points[0][1])]
    for t, v in points[1:]:
        if v != out[-1][1]:
            out.append((t, out[-1][1]))
            out.append((t + EDGE, v))
    return " ".join("%.6g %.6g" % p for p in out)


def _code_sources(segs, vdd):
    """Voltage sources of the 7 coarse and 64 fine lines for segments [(t0, coarse, fine)], and
    the coarse latch's clock cclk tied high (the latch transparent: the codes are the bench's own)."""
    lines = ["Vcclk cclk 0 %g" % vdd]
    for k in range(7):
        pts = [(t0, vdd if (band >> k) & 1 else 0.0) for t0, band, _ in segs]
        lines.append("Vc%d coarse%d 0 PWL(%s)" % (k, k, _pwl(pts)))
    for k in range(NFINE):
        pts = [(t0, vdd if fine > k else 0.0) for t0, _, fine in segs]
        lines.append("Vf%d fine%d 0 PWL(%s)" % (k, k, _pwl(pts)))
    return "\n".join(lines)


def _ports():
    return ("outp outn " + " ".join("coarse%d" % k for k in range(6, -1, -1)) + " cclk "
            + " ".join("fine%d" % k for k in range(NFINE - 1, -1, -1)) + " iref vdd_dco 0")


def _units(b0, b1):
    """Coarse units turned off and turned on going from band b0 to band b1 (bit k: 2^k units)."""
    off = sum(1 << k for k in range(7) if (b0 >> k) & 1 and not (b1 >> k) & 1)
    on = sum(1 << k for k in range(7) if (b1 >> k) & 1 and not (b0 >> k) & 1)
    return off, on


def _settle(prev, cur, st=None):
    """Hold before measuring codes cur = (band, fine) after codes prev (None: the run's start);
    st: the settle times (settle_times(c)), else SETTLE_DEFAULT."""
    st = st or SETTLE_DEFAULT
    if prev is None:
        return st["start"]
    s = 0.0
    if cur[0] != prev[0]:
        off, on = _units(prev[0], cur[0])
        s = max(st["off"] + st["tau_off"] * math.log(off) if off else 0.0,
                st["on"] + st["tau_on"] * math.log(on) if on else 0.0)
    if cur[1] != prev[1]:
        s = max(s, st["fine1"] if abs(cur[1] - prev[1]) == 1 else st["fine"])
    return s


RETRY_SHIFT = 0.37     # of a step: the first segment's hold lengthened by this on a retry (below)


def _tran(c, wd, name, codes, h=H, st=None, meas=MEAS, min_cycles=MIN_CYCLES, shift=0.0):
    """One transient over the segments codes [(coarse, fine, extra)] at the fixed step h: each
    segment holds its codes for _settle's time (settle times st) plus extra, then is measured for
    meas.  Returns one dict a segment.  ngspice can land a time point a rounding error short of a
    code source's breakpoint and then stop on a step of 1e-23 s ('Timestep too small'): the run is
    then made again with every change RETRY_SHIFT of
    a step later (the first segment held that much longer), at most twice."""
    try:
        return _tran_once(c, wd, name, codes, h, st, meas, min_cycles, shift)
    except common.BenchError as e:
        if "Timestep too small" not in str(e) or shift >= 2 * RETRY_SHIFT * h * (1 - 1e-9):
            raise
        return _tran(c, wd, name, codes, h, st, meas, min_cycles, shift + RETRY_SHIFT * h)


def _tran_once(c, wd, name, codes, h, st, meas, min_cycles, shift):
    plan, prev = [], None
    for b, f, extra in codes:
        plan.append((b, f, _settle(prev, (b, f), st) + extra + (shift if prev is None else 0.0)))
        prev = (b, f)
    starts, t = [], 0.0
    for _, _, settle in plan:
        starts.append(t)
        t += settle + meas
    tstop = t
    segs = [(starts[i], b, f) for i, (b, f, _) in enumerate(plan)]
    load, _ = _load_lines(c)
    data = os.path.join(wd, name + ".dat")
    deck = f"""* dco_tune {name}: DCO band/fine segments, {len(plan)} in {tstop*1e9:.1f} ns
{common.includes(c, 'coil.spice', 'dco.spice')}
Vdd vdd_dco 0 {{vdd}}
Iref vdd_dco iref {common.IREF}
Xdco {_ports()} dco
{load}{_code_sources(segs, c['vdd'])}
.ic v(outp)={c['vdd'] + 0.05} v(outn)={c['vdd'] - 0.05}
.option method=trap
.save v(outp) v(outn) v(xdco.xcore.tail) i(vdd)
.control
set num_threads=1
tran {h} {tstop} 0 {h}
let vd = v(outp) - v(outn)
let vt = v(xdco.xcore.tail)
let idd = -i(vdd)
wrdata {data} vd vt idd
.endc
.end
"""
    common.ngspice(deck, wd, name + ".sp")
    raw = np.loadtxt(data)
    # ngspice writes each breakpoint (a code source's corner) twice at the same time: a crossing
    # whose four samples held both broke the cubic (band 14 at fast read 12.5 MHz low); keep one
    raw = raw[np.concatenate(([True], np.diff(raw[:, 0]) > 0))]
    t, vd, vt, idd = raw[:, 0], raw[:, 1], raw[:, 3], raw[:, 5]
    os.remove(data)
    tc = _crossings(t, vd)
    out = []
    for i, (b, f, settle) in enumerate(plan):
        t0 = starts[i] + settle
        # the window stops two steps short of the next change: the cubic of a crossing at its very
        # end would take samples past the code sources' breakpoint (band 14 at fast: 0.7 MHz)
        out.append(dict(coarse=b, fine=f, t=t0,
                        **_window(t, vd, vt, idd, tc, t0, t0 + meas - 2 * h, f"{name} segment {i} ({b},{f})", h,
                                  min_cycles)))
    return out


def _crossings(t, v):
    """Rising zero crossings of v, each the root of the cubic through the 4 samples around it
    (Newton kept inside the step's bracket, else bisection); none at the run's very ends."""
    i = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    i = i[(i >= 1) & (i + 2 < len(v))]
    x = np.stack([t[i - 1], t[i], t[i + 1], t[i + 2]], 1)
    y = np.stack([v[i - 1], v[i], v[i + 1], v[i + 2]], 1)

    def cubic(s):
        p, dp = np.zeros_like(s), np.zeros_like(s)
        for j in range(4):
            lj, dlj = np.ones_like(s), np.zeros_like(s)
            for m in range(4):
                if m != j:
                    den = x[:, j] - x[:, m]
                    dlj = dlj * (s - x[:, m]) / den + lj / den
                    lj = lj * (s - x[:, m]) / den
            p += y[:, j] * lj
            dp += y[:, j] * dlj
        return p, dp
    lo, hi = t[i].copy(), t[i + 1].copy()           # the cubic is < 0 at lo and >= 0 at hi
    s = lo - v[i] * (hi - lo) / (v[i + 1] - v[i])
    for _ in range(8):
        p, dp = cubic(s)
        lo = np.where(p < 0, s, lo)
        hi = np.where(p >= 0, s, hi)
        with np.errstate(divide="ignore", invalid="ignore"):
            nxt = s - p / dp
        s = np.where((nxt >= lo) & (nxt <= hi), nxt, 0.5 * (lo + hi))
    return s


def _window(t, vd, vt, idd, tc, t0, t1, where, h=H, min_cycles=MIN_CYCLES):
    """Frequency, peak amplitude, supply current and tail voltage of the window t0..t1; tc are the
    run's rising crossings; h the run's step, which sets the least steps a cycle (_min_steps)."""
    sel = (t >= t0) & (t <= t1)
    tt, vv = t[sel], vd[sel]
    if not (np.all(np.isfinite(vv)) and np.all(np.isfinite(tt))):
        raise common.BenchError(f"{where}: samples that are not numbers in the window")
    tc = tc[(tc >= t0) & (tc <= t1)]
    n = len(tc) - 1
    if n < min_cycles:
        raise common.BenchError(f"{where}: {n} whole cycles in the window: the DCO does not oscillate")
    f = n / (tc[-1] - tc[0])
    span = (tc[0] <= tt) & (tt <= tc[-1])
    steps = np.count_nonzero(span) / n
    least = _min_steps(h)
    if steps < least:
        raise common.BenchError(f"{where}: {steps:.0f} steps a cycle, fewer than {least}")
    # supply current and tail voltage averaged over whole cycles (trapezoidal in time)
    ts = tt[span]
    iw = np.trapezoid(idd[sel][span], ts) / (ts[-1] - ts[0])
    vtw = np.trapezoid(vt[sel][span], ts) / (ts[-1] - ts[0])
    return dict(f=f, amp=float(np.max(np.abs(vv))), idd=float(iw), vtail=float(vtw), steps=float(steps))


def _run_all(c, wd, runs, h=H, st=None, meas=MEAS, min_cycles=MIN_CYCLES):
    """runs: {name: [(coarse, fine, extra)]}, one transient each at the step h with the settle
    times st and windows meas, at most common.jobs() at once.  Returns {name: one dict a segment}."""
    items = list(runs.items())
    res = common.parallel(lambda a: _tran(c, wd, a[0], a[1], h, st, meas, min_cycles), items)
    return {name: r for (name, _), r in zip(items, res)}


def _band_runs(tag, bands):
    """The bands sweep of the bands given: one run at fine 0 and one at fine 63, the same bands in
    the same order, so that both see the same band changes and the same drift at the same times."""
    return {f"{tag}{f}": [(b, f, 0.0) for b in bands] for f in (0, NFINE - 1)}


def _tabulate(res):
    """Rows of the bands sweep (one a band, rising code) and the rows of the bands in use."""
    band = {}
    for r in res:
        band.setdefault(r["coarse"], {})[r["fine"]] = r
    rows = []
    for b in sorted(band):
        d = band[b]
        if 0 not in d or NFINE - 1 not in d:
            raise common.BenchError(f"bands: band {b} lacks its fine 0 or fine {NFINE - 1} segment")
        f0, f63 = d[0]["f"], d[NFINE - 1]["f"]
        if not (math.isfinite(f0) and math.isfinite(f63)):
            raise common.BenchError(f"bands: band {b} has a frequency that is not a number")
        rows.append(dict(code=b, f0=f0, f63=f63, lo=min(f0, f63), hi=max(f0, f63),
                         amp=d[0]["amp"], idd=d[0]["idd"], vtail=d[0]["vtail"]))
    inuse = [r for r in rows if r["hi"] >= F_LO and r["lo"] <= F_HI]
    if not inuse:
        raise common.BenchError("bands: no band reaches into 3.9-4.1 GHz")
    return rows, inuse


def _mid_band(rows):
    """The band whose fine range has its midpoint nearest 4.0 GHz, and the fine code's sign
    (+1: a higher fine code raises the frequency there)."""
    mid = min(rows, key=lambda r: abs(0.5 * (r["f0"] + r["f63"]) - F_MID))
    sign = 1.0 if mid["f63"] > mid["f0"] else -1.0
    return mid, sign


def _coverage(rows, mid):
    """Ends (Hz) of the connected union of the rows' fine ranges that holds mid's range (the band
    nearest 4.0 GHz); a gap between bands ends it, whatever lies beyond."""
    ivs = sorted((r["lo"], r["hi"]) for r in rows)
    lo, hi = mid["lo"], mid["hi"]
    grown = True
    while grown:
        grown = False
        for a, b in ivs:
            if a <= hi and b >= lo and (a < lo or b > hi):
                lo, hi = min(lo, a), max(hi, b)
                grown = True
    return lo, hi


def _adjacent(rows, inuse):
    """Overlap (Hz, negative for a gap) and coarse step (Hz, the mean of the steps at fine 0 and
    at fine 63) of each pair of bands in use adjacent in code, in rising code."""
    codes_in = [r["code"] for r in inuse]
    byc = {r["code"]: r for r in rows}
    overlaps, csteps = [], []
    for k in codes_in:
        if k + 1 in codes_in:
            a, b = byc[k], byc[k + 1]
            overlaps.append(min(a["hi"], b["hi"]) - max(a["lo"], b["lo"]))
            csteps.append(0.5 * (abs(a["f0"] - b["f0"]) + abs(a["f63"] - b["f63"])))
    if not overlaps:
        raise common.BenchError("bands: fewer than two adjacent bands in use")
    return overlaps, csteps


def _fine_steps(inuse, sign):
    """Each band in use: its mean step a unit over codes 0 to 63 (signed by the fine code's sign
    at the band nearest 4.0 GHz) and its fine range |f63 - f0| (Hz)."""
    means = [sign * (r["f63"] - r["f0"]) / (NFINE - 1) for r in inuse]
    ranges = [abs(r["f63"] - r["f0"]) for r in inuse]
    return means, ranges


def _local_steps(e0, e63, sign):
    """Local steps (Hz) from the ends runs' frequencies in the order A, B, A' (fine 0, 1, 0 in e0;
    62, 63, 62 in e63; the lowest band in use, then the highest): f(B) - (f(A) + f(A'))/2, which
    cancels a linear drift.  Order: lowest band low end, lowest band high end, highest band low
    end, highest band high end."""
    return [sign * (e0[1] - 0.5 * (e0[0] + e0[2])), sign * (e63[1] - 0.5 * (e63[0] + e63[2])),
            sign * (e0[4] - 0.5 * (e0[3] + e0[5])), sign * (e63[4] - 0.5 * (e63[3] + e63[5]))]


def _sweep_steps(f, sign, n=SWEEP_UNITS):
    """The sweep of one band, f[k] its frequency (Hz) at fine k = 0..63 in rising code: each
    single-unit step sign * (f[k+1] - f[k]) (63) and each mean over n adjacent units
    sign * (f[k+n] - f[k]) / n (64 - n; the mean keeps one reading's scatter out of the largest).
    Returns (singles, means); the largest mean is the figure."""
    f = np.asarray(f, float)
    if f.shape != (NFINE,) or not np.all(np.isfinite(f)):
        raise common.BenchError(f"sweep: {f.size} frequencies, {NFINE} finite ones wanted")
    if not 1 <= n < NFINE:
        raise common.BenchError(f"sweep: a mean over {n} units")
    return sign * np.diff(f), sign * (f[n:] - f[:-n]) / n


def _fine_over_coarse(ranges, csteps):
    """Smallest fine range over the largest coarse step, over the bands in use."""
    return min(ranges) / max(csteps)


def _tail_cap(c, wd, band, vtail, f2):
    """Small-signal capacitance at the tail node at f2, fine code 0 and 63, tail held at vtail.

    dco_core is copied from this run's netlist with its internal net `tail` made a port; the tank
    nodes are held at vdd_dco (AC ground), the bias comes from the real bias_mirror."""
    text = _netlist_text(c)
    m = re.search(r"^\.subckt\s+dco_core\s(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise common.BenchError("dco_core is not in this run's netlist")
    body = m.group(1)
    head, rest = body.split("\n", 1)
    while rest.startswith("+"):
        nxt, rest = rest.split("\n", 1)
        head += " " + nxt[1:]
    if not re.search(r"\stail\s", " " + rest + " "):
        raise common.BenchError("dco_core has no net named tail")
    copy = f".subckt dco_core_tp {head.strip()} tail\n{rest}.ends dco_core_tp\n"
    cores = " ".join("coarse%d" % k for k in range(6, -1, -1))
    fines = " ".join("fine%d" % k for k in range(NFINE - 1, -1, -1))
    res = {}
    for code in (0, NFINE - 1):
        lines = []
        for k in range(7):
            lines.append("Vc%d coarse%d 0 %g" % (k, k, c["vdd"] if (band >> k) & 1 else 0.0))
        for k in range(NFINE):
            lines.append("Vf%d fine%d 0 %g" % (k, k, c["vdd"] if code > k else 0.0))
        deck = f"""* dco_tune tailc: tail capacitance at {f2/1e9:.3f} GHz, fine code {code}
{common.includes(c)}
{copy}
Vdd vdd_dco 0 {{vdd}}
Iref vdd_dco iref {common.IREF}
Xb iref vbias vdd_dco 0 bias_mirror
Xc vdd_dco vdd_dco vbias {cores} vdd_dco {fines} vdd_dco 0 tail dco_core_tp
Vt tail 0 dc {vtail:.6f} ac 1
{chr(10).join(lines)}
.control
set num_threads=1
ac lin 1 {f2} {f2}
let ct = imag(-i(vt)) / (2*pi*{f2})
print ct
.endc
.end
"""
        out = common.ngspice(deck, wd, f"tailc{code}.sp")
        figs = common.figures(out)
        res[code] = common.need(figs, "ct", f"tailc code {code}")
    return res[0], res[NFINE - 1]


def unit_capacitance(c, wd, band, f0, f63, f32, vtail):
    """One fine unit's effective tank capacitance and tail capacitance in one band: the mean step
    a unit dfu = (f63 - f0)/63 (fine 0 and 63 of the band), the differential tank capacitance
    C_tank = 1/((2 pi f32)^2 L) at fine 32, C_eff = 2 C_tank |dfu| / f32 (df/f = -dC/(2 C));
    the tail's step a unit from _tail_cap at 2 f32 and the tail's mean voltage vtail at fine 32.
    Returns (C_eff, tail step, tail C at fine 0, tail C at fine 63) in farads; desens_factor is
    the tail step over C_eff."""
    dfu = (f63 - f0) / (NFINE - 1)
    ctank = 1.0 / ((2 * math.pi * f32) ** 2 * _coil_l(c))
    ceff = 2 * ctank * abs(dfu) / f32
    ct0, ct63 = _tail_cap(c, wd, band, vtail, 2 * f32)
    return ceff, (ct0 - ct63) / (NFINE - 1), ct0, ct63


def _mim_fraction(c, f_low):
    """cap_cmim plus wire load over the tank capacitance (a node) at band 127, from this run's
    netlist (the extracted core once drawn) and the measured frequency there."""
    capscale = {"typ": 1.0, "slow": 1.1, "fast": 0.9}.get(c["name"], 1.0)
    ctank = 2.0 / ((2 * math.pi * f_low) ** 2 * _coil_l(c))
    mim, wire = tank_loads(_netlist_text(c))
    return capscale * (mim + wire) / ctank


def tank_loads(text, node="outp"):
    """(coarse MIM, wire) in farads on one tank node of dco_core, from the netlist's sizes: the
    coarse cells' cap_cmim (node to a switch node saK; 1.5 fF/um2 + 40 aF/um at typical, before
    the cap corner's scale), and the wiring: every C line (an extraction's) and cparasitic (an
    estimate) with a terminal on node, to whatever node, each counted once as if to ground (a
    coupling to the other tank node, which swings the other way, counts once, not twice).  The
    fixed capacitance's series cap_cmim (to cfp) is not counted."""
    try:
        _, lines = extracted_names.body(text, "dco_core")
    except ValueError as e:
        raise common.BenchError(f"this run's netlist: {e}")
    _value = extracted_names.value
    mim = wire = 0.0
    for line in lines:
        t = line.split()
        if len(t) < 4 or t[0][0] not in "XxCc":
            continue
        p = {k.lower(): v for k, v in (w.split("=", 1) for w in t if "=" in w)}
        if t[0][0] in "Xx" and t[3] == "cap_cmim" and t[1] == node and re.fullmatch(r"sa\d+", t[2]):
            w, l = _value(p["w"]) * 1e6, _value(p["l"]) * 1e6
            mim += float(p.get("m", "1")) * (1.5 * w * l + 0.04 * 2 * (w + l)) * 1e-15
        elif t[0][0] in "Xx" and t[3] == "cparasitic" and node in t[1:3]:
            wire += _value(p["c"]) * float(p.get("m", "1"))
        elif t[0][0] in "Cc" and node in t[1:3]:
            wire += _value(t[3])
    if mim == 0.0:
        raise common.BenchError(f"dco_core: no coarse cap_cmim from {node} to a switch node saK")
    return mim, wire


def _predict(codes, freqs, range_top, range_bottom):
    """The bands to measure (lo_b, hi_b): those whose fine-32 frequency (interpolated from locate)
    lies within the predicted half fine range of 3.9-4.1 GHz, and one band beyond each side.  The
    half range is the larger of the two that locate reads (band 0's fine 32 to 63, band 127's
    fine 0 to 32), HALF_MARGIN more: the fine step rises with frequency, so band 0's upper half is
    about the largest anywhere.  (A guess in coarse steps fell short where the fine range spans 3.5
    of them, at fast, and the bands ran twice.)"""
    fgrid = np.interp(np.arange(128), codes, freqs)
    half = HALF_MARGIN * max(abs(range_top - freqs[0]), abs(freqs[-1] - range_bottom))
    near = [k for k in range(128) if F_LO - half <= fgrid[k] <= F_HI + half]
    if not near:
        raise common.BenchError(f"locate: no band near 3.9-4.1 GHz (band 0 {freqs[0]/1e9:.3f}, "
                                f"band 127 {freqs[-1]/1e9:.3f} GHz)")
    return max(0, min(near) - 1), min(127, max(near) + 1)


def _locate_segs(band):
    """Segments of one band in the locate runs: fine 32, then for band 0 fine 63 (the range's top)
    and for band 127 fine 0 (its bottom), each after a fine change of 31 or 32 units."""
    segs = [(band, 32, 0.0)]
    if band == 0:
        segs.append((0, NFINE - 1, 0.0))
    if band == 127:
        segs.append((127, 0, 0.0))
    return segs


def _range_ends(loc):
    """The range ends (Hz) from the locate segments: band 0 at fine 63 (top) and band 127 at fine 0
    (bottom); each must be there once."""
    ends = []
    for code, fine in ((0, NFINE - 1), (127, 0)):
        rows = [r for r in loc if r["coarse"] == code and r["fine"] == fine]
        if len(rows) != 1 or not math.isfinite(rows[0]["f"]):
            raise common.BenchError(f"locate: no single frequency of band {code} at fine {fine}")
        ends.append(rows[0]["f"])
    return ends[0], ends[1]


# the bias tail of the fixed capacitance's MOS gates (dco_core's cfp, cfn through RBP, RBN): after a
# band change their mean, moved by the change of amplitude, returns to cfb with RB's tau; the band
# search counts from SEARCH_WAIT after each change (settle = 8 REF cycles, rtl/regs.sv)
SEARCH_WAIT = 64e-9
TAIL_WIN = 4e-9        # windows of the bias_tail run, back to back after each change
TAIL_N = 20            # windows after each change (80 ns)
TAIL_START = 50e-9     # band 63 from the start-up kick before the change 63 -> 64
TAIL_MID = 40e-9       # band 0 before the change 0 -> 127
TAIL_FIT_FROM = 8e-9   # the fit takes windows from here (the coarse switches' own settling before)
TAIL_TAUS = np.geomspace(1e-9, 1e-6, 241)


def _tail_fit(t, f):
    """Fit f(t) = a + b t + A exp(-t / tau) by least squares: linear in a, b, A at each tau, the
    best tau of TAIL_TAUS refined by a golden-section search in log tau between its neighbours.
    Returns (a, b, A, tau, rms)."""
    t, f = np.asarray(t, float), np.asarray(f, float)
    scale = float(np.max(t))

    def fit(tau):
        m = np.stack([np.ones_like(t), t / scale, np.exp(-t / tau)], 1)
        x, *_ = np.linalg.lstsq(m, f - f.mean(), rcond=None)
        r = float(np.sqrt(np.mean((m @ x - (f - f.mean())) ** 2)))
        return r, (float(x[0] + f.mean()), float(x[1] / scale), float(x[2]))
    rs = [fit(tau)[0] for tau in TAIL_TAUS]
    i = int(np.argmin(rs))
    lo = math.log(TAIL_TAUS[max(i - 1, 0)])
    hi = math.log(TAIL_TAUS[min(i + 1, len(TAIL_TAUS) - 1)])
    g = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        x1, x2 = hi - g * (hi - lo), lo + g * (hi - lo)
        if fit(math.exp(x1))[0] <= fit(math.exp(x2))[0]:
            hi = x2
        else:
            lo = x1
    tau = math.exp(0.5 * (lo + hi))
    r, (a, b, A) = fit(tau)
    return a, b, A, tau, r


def _tail_figures(t, f, wait=SEARCH_WAIT):
    """The bias tail of one change from its windows (t: centres after the change, f: Hz): the fit of
    _tail_fit over t >= TAIL_FIT_FROM; the exponential's part still to come at wait (res, Hz), its
    rate there (Hz/s), tau, the line's slope (the tail mirror's start-up drift, not this node's) and
    the fit's rms."""
    t, f = np.asarray(t, float), np.asarray(f, float)
    sel = t >= TAIL_FIT_FROM
    if np.count_nonzero(sel) < 6:
        raise common.BenchError("bias_tail: fewer than 6 windows to fit")
    a, b, A, tau, rms = _tail_fit(t[sel], f[sel])
    e = math.exp(-wait / tau)
    return dict(res=A * e, rate=-A / tau * e, tau=tau, line=b, rms=rms, amp=A)


def _bias_tail(c, wd, h):
    """One transient at fine 32: band 63 from the start, 63 -> 64, band 0, 0 -> 127, each change
    followed by TAIL_N windows of TAIL_WIN back to back.  Returns {change: _tail_figures} and
    writes bias_tail.csv (each window)."""
    zero = {k: 0.0 for k in SETTLE_DEFAULT}
    codes = ([(63, 32, TAIL_START)] + [(64, 32, 0.0)] * TAIL_N + [(0, 32, TAIL_MID - TAIL_WIN)]
             + [(127, 32, 0.0)] * TAIL_N)
    segs = _run_all(c, wd, {"bias_tail": codes}, h, zero, TAIL_WIN)["bias_tail"]
    for r in segs:
        r["f"] = _unwarp(r["f"], h)
    out = {}
    rows = []
    for name, first in (("63_64", 1), ("0_127", TAIL_N + 2)):
        w = segs[first:first + TAIL_N]
        t0 = w[0]["t"]
        tt = [r["t"] - t0 + 0.5 * TAIL_WIN for r in w]
        ff = [r["f"] for r in w]
        out[name] = _tail_figures(tt, ff)
        rows += [(name, "%.2f" % (x * 1e9), "%.1f" % y) for x, y in zip(tt, ff)]
    with open(os.path.join(wd, "bias_tail.csv"), "w", newline="") as fh:
        wr = csv.writer(fh)
        wr.writerow(["change", "t_ns", "f_hz"])
        wr.writerows(rows)
    return out


def run(c):
    wd = common.workdir(c, "dco_tune")
    L = _coil_l(c)
    vdd = c["vdd"]
    st = settle_times(c)
    h = H_SWEEP

    def sweep(runs, meas, hs=h, min_cycles=MIN_CYCLES, times=st):
        """_run_all at the step hs (this part's step unless given), settle times (this corner's
        unless given) and window; each segment's f unwarped (_unwarp), the simulated frequency
        kept as f_sim."""
        res = _run_all(c, wd, runs, hs, times, meas, min_cycles)
        for segs in res.values():
            for r in segs:
                r["f_sim"] = r["f"]
                r["f"] = _unwarp(r["f"], hs)
        return res

    # 1. locate: every 16th band and the top band at fine 32, with the range ends after their
    # band's fine-32 segment: band 0 at fine 63 (the top) and band 127 at fine 0 (the bottom)
    loc_codes = list(range(0, 128, 16)) + [127]
    k = math.ceil(len(loc_codes) / common.jobs())
    loc = sweep({f"locate{i}": [s for b in loc_codes[k * i:k * i + k] for s in _locate_segs(b)]
                 for i in range(math.ceil(len(loc_codes) / k))}, MEAS)
    loc = [r for run in loc.values() for r in run]
    range_top, range_bottom = _range_ends(loc)
    loc = [r for r in loc if r["fine"] == 32]
    fl = {r["coarse"]: r["f"] for r in loc}
    with open(os.path.join(wd, "locate.csv"), "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["code", "f_fine32_hz", "amp_vpk_diff"])
        for r in loc:
            w.writerow([r["coarse"], "%.1f" % r["f"], "%.4f" % r["amp"]])
    codes = np.array(sorted(fl))
    freqs = np.array([fl[k] for k in codes])
    if np.any(np.diff(freqs) >= 0):
        raise common.BenchError(f"locate: frequency does not fall with the band code: {freqs}")
    lo_b, hi_b = _predict(codes, freqs, range_top, range_bottom)

    # 2. bands: fine 0 and 63 of each band lo_b..hi_b; again, wider, if the bands in use reach an edge
    extended = []
    for ext in range(2):
        runs = sweep(_band_runs("bands" if ext == 0 else "bands_wider", range(lo_b, hi_b + 1)), MEAS_BANDS,
                     H_BANDS, MIN_CYCLES_BANDS)
        rows, inuse = _tabulate([r for run in runs.values() for r in run])
        at_low = inuse[0]["code"] == lo_b and lo_b > 0
        at_high = inuse[-1]["code"] == hi_b and hi_b < 127
        if not (at_low or at_high) or ext == 1:
            break
        if at_low:
            extended += list(range(max(0, lo_b - EXTEND), lo_b))
            lo_b = max(0, lo_b - EXTEND)
        if at_high:
            extended += list(range(hi_b + 1, min(127, hi_b + EXTEND) + 1))
            hi_b = min(127, hi_b + EXTEND)
    if at_low or at_high:
        raise common.BenchError("bands: the bands in use reach the edge of the measured set")
    with open(os.path.join(wd, "bands.csv"), "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["code", "f_fine0_hz", "f_fine63_hz", "amp_fine0_vpk_diff", "idd_fine0_a", "vtail_fine0_v"])
        for r in rows:
            w.writerow([r["code"], "%.1f" % r["f0"], "%.1f" % r["f63"],
                        "%.4f" % r["amp"], "%.6g" % r["idd"], "%.4f" % r["vtail"]])
    mid, sign = _mid_band(rows)
    # coverage: the connected union of the fine ranges that holds 4.0 GHz (else the nearest band;
    # if 4.0 GHz is not covered, the component found stands)
    cover_low, cover_high = _coverage(rows, mid)
    codes_in = [r["code"] for r in inuse]
    overlaps, csteps = _adjacent(rows, inuse)
    means, ranges = _fine_steps(inuse, sign)

    # 3. ends: local steps at both ends of the fine range, lowest and highest band in use, each
    # in the order A, B, A' (one run a fine end, so that no large fine change comes before an A);
    # and fine 32 of the band nearest 4.0 GHz
    lob, hib = inuse[0]["code"], inuse[-1]["code"]
    x = SETTLE_ENDS
    ends = sweep({
        "ends0": [(b, f, x if i == 0 else 0.0) for b in (lob, hib) for i, f in enumerate((0, 1, 0))],
        "ends63": [(b, f, x if i == 0 else 0.0) for b in (lob, hib)
                   for i, f in enumerate((NFINE - 2, NFINE - 1, NFINE - 2))] + [(mid["code"], 32, 0.0)]},
        MEAS_TUNE)
    e0 = [r["f"] for r in ends["ends0"]]
    e63 = [r["f"] for r in ends["ends63"]]
    m32 = ends["ends63"][-1]
    local = _local_steps(e0, e63, sign)
    steps_all = means + local
    # the local steps for the real-number model (tb/model_part.py): Hz a unit, signed as the code
    # rises (+: a higher code is faster), at the low end (0 -> 1) and the high end (62 -> 63)
    with open(os.path.join(wd, "ends.csv"), "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["code", "step_low_hz", "step_high_hz"])
        w.writerow([lob, "%.1f" % (sign * local[0]), "%.1f" % (sign * local[1])])
        w.writerow([hib, "%.1f" % (sign * local[2]), "%.1f" % (sign * local[3])])

    # 4. sweep: the highest band in use (in frequency), fine 0 to 63 one unit at a time;
    # fine_step_max also takes the largest mean over SWEEP_UNITS adjacent units
    topb = max(inuse, key=lambda r: r["hi"])["code"]
    sw = sweep({"sweep": [(topb, k, SETTLE_SWEEP0 if k == 0 else 0.0) for k in range(NFINE)]},
               MEAS_TUNE, times=dict(st, fine1=SETTLE_SWEEP))["sweep"]
    singles, means5 = _sweep_steps([r["f"] for r in sw], sign)
    steps_all.append(float(np.max(means5)))        # the largest step (the ends keep the least)
    with open(os.path.join(wd, "sweep.csv"), "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["fine", "f_hz", "step_hz", f"mean{SWEEP_UNITS}_step_hz"])
        for k, r in enumerate(sw):
            w.writerow([k, "%.1f" % r["f"], "%.1f" % singles[k] if k < NFINE - 1 else "",
                        "%.1f" % means5[k] if k < len(means5) else ""])

    # 5. effective and tail capacitance of one unit, at the band nearest 4.0 GHz
    dfu = (mid["f63"] - mid["f0"]) / (NFINE - 1)
    ceff, dct, ct0, ct63 = unit_capacitance(c, wd, mid["code"], mid["f0"], mid["f63"], m32["f"],
                                            m32["vtail"])

    figs = {
        "cover_low_ghz": cover_low / 1e9,
        "cover_high_ghz": cover_high / 1e9,
        "band_overlap_min_mhz": min(overlaps) / 1e6,
        "fine_step_min_khz": min(steps_all) / 1e3,
        "fine_step_max_khz": max(steps_all) / 1e3,
        "fine_step_sweep_khz": float(np.max(means5)) / 1e3,
        "fine_step_sweep_at": float(np.argmax(means5)),
        "fine_step_single_khz": float(np.max(singles)) / 1e3,
        "fine_over_coarse": _fine_over_coarse(ranges, csteps),
        "ceff_step_af": ceff * 1e18,
        "desens_factor": dct / ceff,
        "dco_power_mw": m32["idd"] * vdd * 1e3,
        "dco_amp_vpk": m32["amp"],
        "dco_tail_v": m32["vtail"],
        "fine_gain_khz": dfu / 1e3,
        "fine_spread": max(means) / min(means) if min(means) > 0 else -1.0,
        "coarse_step_max_mhz": max(csteps) / 1e6,
        "tail_unit_af": dct * 1e18,
        "bands_in_use": float(len(inuse)),
        "band_top_ghz": freqs[0] / 1e9,
        "band_bottom_ghz": freqs[-1] / 1e9,
        "range_top_ghz": range_top / 1e9,
        "range_bottom_ghz": range_bottom / 1e9,
        "mim_frac_low": _mim_fraction(c, freqs[-1]),
    }
    with open(os.path.join(wd, "summary.txt"), "w") as fh:
        _, loadname = _load_lines(c)
        fh.write(f"corner {c['name']} load {loadname} bands measured {lo_b}..{hi_b} "
                 f"(extended by {extended}) in use {codes_in[0]}..{codes_in[-1]} mid band {mid['code']}\n")
        fh.write(f"trap step {h*1e12:g} ps, frequencies unwarped (f = tan(pi f_sim h)/(pi h)); "
                 f"settle times {'of this corner' if st is not SETTLE_WORST else 'the largest of the corners'}\n")
        fh.write(f"local steps (Hz, lowest/highest band in use, low end, high end): {local}\n")
        fh.write(f"sweep of band {topb}: largest mean of {SWEEP_UNITS} units {np.max(means5):.1f} Hz "
                 f"(steps {int(np.argmax(means5))} -> {int(np.argmax(means5)) + 1} to "
                 f"{int(np.argmax(means5)) + SWEEP_UNITS - 1} -> {int(np.argmax(means5)) + SWEEP_UNITS}), "
                 f"largest single step {np.max(singles):.1f} Hz\n")
        fh.write(f"tail C at 2f0: code0 {ct0:.4e} code63 {ct63:.4e}\n")
        for k, v in figs.items():
            fh.write(f"{k} = {v:.6g}\n")
    return figs
