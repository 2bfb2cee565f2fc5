"""Part div_bench of the `blocks` bench: dco_buf, div32 and clk_buf at this corner.

The chain is dco_buf (xschem) driving div32 (spice/div32.spice over div2_tspc, div_retime and div_drv),
whose /4 tap drives clk_buf into the 0.5 pF spine.  The tank is stood for by a differential sine
about {vdd} (the tank's centre tap sits on vdd_dco), AMP a side: the low end of the tank's swing at
typical, so every corner is judged at a swing it meets or exceeds.  Each block has its own supply
source, at {vdd}.  Trap, at most 1/STEPS of an input period a step (25 a period took as long, its
Newton iterations doubling, and moved the typical fmax by one step of the search).  Every figure is
measured from
the waveforms of this run (ngspice wrdata, read here); a missing edge fails the part.

Runs (at most common.jobs() ngspice at once: the fmax runs one after another beside power,
restart and edges one after another):
  fmax     a trisection on the input frequency over [F_LO, F_HI], NSPLIT rounds: a run divides
           correctly when, after the reset is released, every DIV period is 32 input periods and
           every tap4 period is 4 (each within 0.25 of a period), over at least NDIV periods.  Each
           round runs its lower third point a first and its upper one b only when a divides (a
           failing a settles the round); F_LO and F_HI are run only when the search ends at one of
           them.  Above its limit the chain stops dividing altogether (no DIV edge at all); near
           it the first DIV edge comes late (24 periods after the release at 7.148 GHz, typical,
           against 18), which the run's SPARE = 0.5 spare DIV period (16 input periods) allows: the
           first edge may come up to 32 periods after the release.  Every fmax run of the three
           corners (the clean-clone run at 3106e8c, 1.5 spare periods then) gives the same verdict
           when its waveform is cut at 0.5: the latest first edge of a run that divides came 24.0
           periods after the release (typical, 7.148 GHz; slow 23.9, fast 20.2);
  power    4.0 GHz: supplies averaged over NPOW whole DIV periods with clk_en high (the chain is
           periodic from its first DIV period after the release: 20 periods gave the same power to
           0.1 uW and the same duty to 0.001 %); clk_buf's duty and edges at its 0.5 pF load; the
           tank-side input capacitance of dco_buf from the first harmonic of the current drawn from
           the sine; then en toggled at EN_TOGGLES moments spread over the tap4 cycle: every out
           pulse is checked for a runt;
  restart  4.0 GHz: rst asserted at RESTARTS moments (distinct divider states, as counted from the
           edges since the release before) and released at distinct phases of the DCO clock; the
           delay from the retimed release (the clk edge on which div32's internal rsti falls) to
           the first DIV rising edge; these at landing index 3 (div32's sel0..2 all 0), then in the
           same transient one restart at index 0 and one at index 7 (the select moved while rst is
           high), whose first DIV edges come 3 cycles earlier and 4 later (all eight indices:
           tb/div_landing.py, outside CI);
  edges    4.4 GHz: rise and fall times (10-90 %) and duty of dco_buf's out.
Figures: div_fmax_ghz, div_power_mw, buf_power_mw, clkbuf_power_mw, clk_duty_pct,
div_restart_delay_ns, div_restart_spread_ps, and of its own: div_restart_delay_cycles,
div_restart_delay_cycles_n0 and _n7 (the same at landing indices 0 and 7),
div_restart_states (distinct states restarted from), div_restart_ext_ns (mean delay from the fall
of rst itself, which adds the wait for the next clk edge), div_restart_ext_spread_ps, tap4_duty_pct,
tap4_lead_ps (tap4's rising edge before each DIV rising edge: where clk_en may change safely),
clk_rise_ps, clk_fall_ps, clk_runts (out pulses shorter than 80 % of a half period, or partial),
clk_min_pulse_ps, buf_rise_ps, buf_fall_ps, buf_duty_pct, buf_swing_v (at 4.4 GHz), buf_cin_ff
(each tank node, 4.0 GHz).
"""
import os

import numpy as np

import common

AMP = 0.3              # V a side, sine about {vdd}
STEPS = 50             # largest step: an input period / STEPS
F_LO, F_HI = 3.0e9, 12.0e9
NSPLIT = 5             # trisection rounds: (F_HI - F_LO) / 3**5 = 37 MHz (0.5 % of fmax at typ; a
                       # sixth round, 12 MHz, cost 0.4 CPU-minutes a corner)
NDIV = 2               # DIV periods checked in an fmax run (3 gave the same fmax at typ and at
                       # slow and cold, 20 % longer runs: the CI budget's attempts)
SPARE = 0.5            # spare DIV periods of an fmax run beyond its 16 input periods and the NDIV
                       # DIV periods checked (1.5 before: the same verdicts, 33 % more steps)
NPOW = 3               # DIV periods averaged in the power run (1 moved div_power_mw by 0.36 %)
F0 = 4.0e9
F_EDGE = 4.4e9
RESTARTS = 6
# the restart run's landing indices (div32's select): RESTARTS at index 3 (div_sel 000, the figures
# of row div_restart), then one each at the ends, 0 and 7 (div_restart_delay_cycles_n0, _n7)
PLAN = [3] * RESTARTS + [0, 7]
EN_TOGGLES = 16
CLOAD = "0.5p"
EDGE = 20e-12          # rise and fall of the rst and en sources


def _deck(c, f, body, tstop, nodes, tmax=None, sel=None):
    """sel: div32's select inputs sel0..2 as three PWL texts (the restart run), else all 0 (the
    reset state of div2_tspc, landing index 3)."""
    tmax = tmax or 1.0 / f / STEPS
    sel = sel or ["0"] * 3
    return ("* div_bench: dco_buf + div32 + clk_buf\n" + common.includes(c, "div32.spice") +
            ".option method=trap\n"
            # TSPC dynamic nodes: a DC path for the operating point at slow and cold, as the
            # loop deck's (tb/loop.py)
            ".option rshunt=1e11\n"
            "Vbuf vbuf 0 {vdd}\nVdiv vdiv 0 {vdd}\nVcb vcb 0 {vdd}\n"
            f"Vp inp 0 SIN({{vdd}} {AMP} {f:.6g})\nVn inn 0 SIN({{vdd}} {-AMP} {f:.6g})\n"
            "XBUF inp inn ck ckb vbuf 0 dco_buf\n"
            "XDIV ck rst s0 s1 s2 div divb tap4 vdiv 0 div32\n"
            + "".join(f"Vs{k} s{k} 0 {v}\n" for k, v in enumerate(sel)) +
            "XCB tap4 en fab vcb 0 clk_buf\n"
            f"CL fab 0 {CLOAD}\n"
            "* outb of dco_buf carries the same clock load as out: a dummy stage on its own supply\n"
            "Vdum vdum 0 {vdd}\nXDUM ckb 0 dq dqb vdum 0 div2_tspc\n" + body +
            ".control\nset num_threads=1\n"
            f"tran {tmax / 2:.4g} {tstop:.6g} 0 {tmax:.4g}\n"
            f"wrdata out.dat {' '.join(nodes)}\n.endc\n.end\n")


def _sim(c, sub, deck, nodes):
    d = common.workdir(c, os.path.join("div_bench", sub))
    common.ngspice(deck, d)
    path = os.path.join(d, "out.dat")
    if not os.path.isfile(path):
        raise common.BenchError(f"div_bench/{sub}: no waveform file")
    a = np.loadtxt(path)
    if a.ndim != 2 or a.shape[1] != 2 * len(nodes):
        raise common.BenchError(f"div_bench/{sub}: waveform file has {a.shape} columns")
    return a[:, 0], {n: a[:, 2 * i + 1] for i, n in enumerate(nodes)}


def _cross(t, v, th, rising=True):
    """Times at which v crosses th (linear interpolation)."""
    s = v > th
    i = np.nonzero((~s[:-1] & s[1:]) if rising else (s[:-1] & ~s[1:]))[0]
    return t[i] + (th - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def _pwl(points, vdd):
    """PWL text for a logic source: points (time, level 0/1), the first at t = 0; EDGE transitions."""
    last = points[0][1]
    out = [f"0 {last * vdd:.4g}"]
    for tt, lv in points[1:]:
        if lv != last:
            out.append(f"{tt:.6e} {last * vdd:.4g} {tt + EDGE:.6e} {lv * vdd:.4g}")
            last = lv
    return " ".join(out)


def _transition(t, v, lo, hi, rising, after):
    """Median 10-90 % transition time of v (lo/hi thresholds) after time `after`."""
    a = _cross(t, v, lo if rising else hi, rising)
    b = _cross(t, v, hi if rising else lo, rising)
    a = a[a > after]
    d = [b[b > x][0] - x for x in a if np.any(b > x)]
    if len(d) < 3:
        raise common.BenchError("div_bench: too few edges to time")
    return float(np.median(d))


def _duty(t, v, th, after):
    r = _cross(t, v, th, True)
    f = _cross(t, v, th, False)
    r = r[r > after]
    if len(r) < 3:
        raise common.BenchError("div_bench: too few edges for a duty cycle")
    f = f[f > r[0]]
    k = min(len(r) - 1, len(f))
    return float(np.mean(f[:k] - r[:k]) / np.mean(np.diff(r[:k + 1])) * 100)


# ---------------------------------------------------------------- fmax
def _fmax_run(c, f):
    vdd = c["vdd"]
    T = 1.0 / f
    t_rel = 1.0e-9
    tstop = fmax_tstop(f, t_rel)
    body = f"Vr rst 0 PWL({_pwl([(0.0, 1), (t_rel, 0)], vdd)})\nVen en 0 {{vdd}}\n"
    nodes = ["v(div)", "v(tap4)"]
    t, v = _sim(c, f"fmax_{f / 1e9:.4f}", _deck(c, f, body, tstop, nodes), nodes)
    return _divides(t, v["v(div)"], v["v(tap4)"], f, vdd, t_rel)


def fmax_tstop(f, t_rel):
    """The length of an fmax run at the input frequency f, reset released at t_rel."""
    return t_rel + (16 + 32 * (NDIV + SPARE)) / f


def _divides(t, div, tap4, f, vdd, t_rel):
    """An fmax run's verdict: after the release at t_rel, at least NDIV DIV periods of 32 input
    periods and 8 NDIV tap4 periods of 4 (each within 0.25 of a period)."""
    th = vdd / 2
    dv = _cross(t, div, th)
    dv = dv[dv > t_rel]
    tp = _cross(t, tap4, th)
    tp = tp[tp > (dv[0] if len(dv) else t_rel)]
    if len(dv) < NDIV + 1 or len(tp) < 8 * NDIV:
        return False
    pd = np.diff(dv) * f
    pt = np.diff(tp) * f
    return bool(np.all(np.abs(pd - 32) < 0.25) and np.all(np.abs(pt - 4) < 0.25))


def _fmax(c):
    """The trisection of NSPLIT rounds on [F_LO, F_HI], its runs one at a time."""
    lo, hi = F_LO, F_HI
    for _ in range(NSPLIT):
        a, b = lo + (hi - lo) / 3, lo + 2 * (hi - lo) / 3
        if not _fmax_run(c, a):
            hi = a
        elif _fmax_run(c, b):
            lo = b
        else:
            lo, hi = a, b
    if lo == F_LO and not _fmax_run(c, F_LO):
        return 0.0            # divides nowhere in the range: the figure says so
    if hi == F_HI and _fmax_run(c, F_HI):
        return hi / 1e9       # at least the top of the range
    return lo / 1e9


# ---------------------------------------------------------------- power, duty, enable
def _power(c):
    vdd = c["vdd"]
    f = F0
    T = 1.0 / f
    t_rel = 1.0e-9
    t0, t1 = t_rel + 8e-9, t_rel + 8e-9 + (NPOW + 1) * 32 * T     # NPOW whole DIV periods, clk_en high
    # en: high until t1, then toggled every 2 ns + 62.5 ps, so that the toggles step through the
    # 1 ns tap4 cycle by 62.5 ps (falls and rises each at 8 phases, 125 ps apart)
    en_pts, tt = [(0.0, 1)], t1 + 0.5e-9
    for k in range(EN_TOGGLES):
        tt += 2.0625e-9
        en_pts.append((tt, 0 if k % 2 == 0 else 1))
    tstop = tt + 4e-9
    en = _pwl(en_pts, vdd)
    body = (f"Vr rst 0 PWL({_pwl([(0.0, 1), (t_rel, 0)], vdd)})\n"
            f"Ven en 0 PWL({en})\n")
    nodes = ["v(inp)", "i(vp)", "i(vbuf)", "i(vdiv)", "i(vcb)", "v(div)", "v(tap4)", "v(fab)", "v(en)"]
    t, v = _sim(c, "power", _deck(c, f, body, tstop, nodes), nodes)
    th = vdd / 2
    dv = _cross(t, v["v(div)"], th)
    dv = dv[(dv > t0) & (dv < t1)]
    if len(dv) < NPOW + 1:
        raise common.BenchError("div_bench/power: DIV does not run at 4.0 GHz")
    a, b = dv[0], dv[-1]
    m = (t >= a) & (t <= b)

    def pw(name):
        return float(-np.trapezoid(v[name][m], t[m]) / (b - a) * vdd * 1e3)
    figs = {"div_power_mw": pw("i(vdiv)"), "buf_power_mw": pw("i(vbuf)"), "clkbuf_power_mw": pw("i(vcb)")}
    # tank-side input capacitance: first harmonic of the current into inp, on a uniform grid
    n = int(round((b - a) * f))
    tu = a + np.arange(n * 64) * (T / 64)
    vi = np.interp(tu, t, v["v(inp)"]) - vdd
    ii = -np.interp(tu, t, v["i(vp)"])                   # current into the buffer
    e = np.exp(-2j * np.pi * f * tu)
    y = np.sum(ii * e) / np.sum(vi * e)
    figs["buf_cin_ff"] = float(np.imag(y) / (2 * np.pi * f) * 1e15)
    fab = v["v(fab)"]
    mw = (t > t0) & (t < t1)
    figs["clk_duty_pct"] = _duty(t[mw], fab[mw], th, t0)
    figs["tap4_duty_pct"] = _duty(t[mw], v["v(tap4)"][mw], th, t0)
    tr4 = _cross(t, v["v(tap4)"], th)
    figs["tap4_lead_ps"] = float(np.mean([dd - tr4[tr4 < dd][-1] for dd in dv]) * 1e12)
    figs["clk_rise_ps"] = _transition(t[mw], fab[mw], 0.1 * vdd, 0.9 * vdd, True, t0) * 1e12
    figs["clk_fall_ps"] = _transition(t[mw], fab[mw], 0.1 * vdd, 0.9 * vdd, False, t0) * 1e12
    # enable: out must stay low while en is low, and every pulse must be whole
    half = 2 * T
    me = t > t1 - 3e-9
    te, fe = t[me], fab[me]
    r = _cross(te, fe, th, True)
    fl = _cross(te, fe, th, False)
    widths = [fl[fl > x][0] - x for x in r if np.any(fl > x)]
    runts = sum(1 for w in widths if w < 0.8 * half)
    # partial pulses: excursions above 10 % of vdd that never reach vdd/2
    r10 = _cross(te, fe, 0.1 * vdd, True)
    f10 = _cross(te, fe, 0.1 * vdd, False)
    for x in r10:
        nxt = f10[f10 > x]
        if len(nxt) and not np.any((r > x - 1e-13) & (r < nxt[0])):
            runts += 1
    # pulses while en is low, counted after the first tap4 low half that follows each fall of en
    ten = _cross(te, v["v(en)"][me], th, False)
    trn = _cross(te, v["v(en)"][me], th, True)
    for x in ten:
        up = trn[trn > x]
        end = up[0] if len(up) else te[-1]
        runts += int(np.sum((r > x + 2 * half + 0.3e-9) & (r < end)))
    figs["clk_runts"] = float(runts)
    figs["clk_min_pulse_ps"] = float(min(widths) * 1e12) if widths else 0.0
    return figs


# ---------------------------------------------------------------- restart
def sel_bits(n):
    """div32's sel0..2 for landing index n (0..7): the first DIV edge after the release n - 3 DCO
    cycles from index 3's (stage 0 set: 1 earlier, stage 1 set: 2 earlier, stage 2 set: 4 later)."""
    for s in range(8):
        s0, s1, s2 = s & 1, (s >> 1) & 1, (s >> 2) & 1
        if 3 - s0 - 2 * s1 + 4 * s2 == n:
            return s0, s1, s2
    raise ValueError(f"landing index {n}: 0 to 7")


def _restart(c, plan=PLAN):
    """Restarts at 4.0 GHz, one a landing index of plan (index 3 first, the rest after): each
    asserts rst at a different count of edges after the release before and releases at a
    different phase of the DCO clock; the select moves 0.5 ns after rst rises (the logic moves it
    only while div_rst is high). Per index: the delays from the retimed release to the first DIV
    rise; of index 3 also the states restarted from and the delays from rst's own fall."""
    vdd = c["vdd"]
    f = F0
    T = 1.0 / f
    pts, ev, tt = [(0.0, 1), (1.0e-9, 0)], [], 1.0e-9
    selp = [[(0.0, 0)] for _ in range(3)]
    for k, n in enumerate(plan):
        ta = tt + (7.0 + 1.37 * k) * 1e-9 + 0.043e-9 * k
        tr = ta + 2.0e-9 + 0.041e-9 * k
        pts += [(ta, 1), (tr, 0)]
        for b, lv in zip(selp, sel_bits(n)):
            b.append((ta + 0.5e-9, lv))
        ev.append((ta, tr, n))
        tt = tr
    tstop = tt + 8e-9
    body = (f"Vr rst 0 PWL({_pwl(pts, vdd)})\nVen en 0 {{vdd}}\n")
    sel = [f"PWL({_pwl(b, vdd)})" if any(lv for _, lv in b) else "0" for b in selp]
    nodes = ["v(ck)", "v(rst)", "v(xdiv.rsti)", "v(div)"]
    t, v = _sim(c, "restart", _deck(c, f, body, tstop, nodes, sel=sel), nodes)
    th = vdd / 2
    ck = _cross(t, v["v(ck)"], th)
    rel = _cross(t, v["v(xdiv.rsti)"], th, False)
    rup = _cross(t, v["v(xdiv.rsti)"], th, True)
    rsf = _cross(t, v["v(rst)"], th, False)
    dv = _cross(t, v["v(div)"], th)
    delays, ext, states, prev_edge, prev_n = {}, [], set(), None, 3
    for ta, tr, n in [(1.0e-9 - 2e-9, 1.0e-9, None)] + ev:
        rr = rel[(rel > tr) & (rel < tr + 4 * T)]
        again = rup[(rup > tr) & (rup < tr + 12 * T)]
        if len(rr) != 1 or len(again):
            raise common.BenchError(f"div_bench/restart: no clean retimed release after {tr * 1e9:.3f} ns")
        e0 = ck[ck < rr[0]][-1]                 # the clk edge that released the divider
        if prev_edge is not None and n == 3 and prev_n == 3:
            # state restarted from: edges counted since the last release
            states.add(int(np.sum((ck > prev_edge) & (ck < ta))) % 32)
        prev_edge, prev_n = e0, (3 if n is None else n)
        d = dv[dv > rr[0]]
        if n is not None:
            if not len(d):
                raise common.BenchError("div_bench/restart: no DIV edge after a release")
            delays.setdefault(n, []).append(d[0] - e0)
            if n == 3:
                ext.append(d[0] - rsf[rsf > tr - T][0])
    d3, ext = np.array(delays[3]), np.array(ext)
    figs = {"div_restart_delay_ns": float(d3.mean() * 1e9),
            "div_restart_spread_ps": float((d3.max() - d3.min()) * 1e12),
            "div_restart_delay_cycles": float(d3.mean() * f),
            "div_restart_states": float(len(states)),
            "div_restart_ext_ns": float(ext.mean() * 1e9),
            "div_restart_ext_spread_ps": float((ext.max() - ext.min()) * 1e12)}
    for n in sorted(delays):
        if n != 3:
            figs[f"div_restart_delay_cycles_n{n}"] = float(np.mean(delays[n]) * f)
    return figs


# ---------------------------------------------------------------- buffer edges
def _edges(c):
    vdd = c["vdd"]
    f = F_EDGE
    T = 1.0 / f
    body = f"Vr rst 0 PWL({_pwl([(0.0, 1), (1.0e-9, 0)], vdd)})\nVen en 0 {{vdd}}\n"
    nodes = ["v(ck)"]
    t, v = _sim(c, "edges", _deck(c, f, body, 4e-9 + 40 * T, nodes), nodes)
    m = t > 4e-9
    ck = v["v(ck)"]
    return {"buf_rise_ps": _transition(t, ck, 0.1 * vdd, 0.9 * vdd, True, 4e-9) * 1e12,
            "buf_fall_ps": _transition(t, ck, 0.1 * vdd, 0.9 * vdd, False, 4e-9) * 1e12,
            "buf_duty_pct": _duty(t, ck, vdd / 2, 4e-9),
            "buf_swing_v": float(ck[m].max() - ck[m].min())}


def run(c):
    def rest(c):
        figs = {}
        for fn in (_power, _restart, _edges):
            figs.update(fn(c))
        return figs
    figs = {}
    res = common.parallel(lambda fn: fn(c), [rest, _fmax], n=min(2, common.jobs()))
    figs.update(res[0])
    figs["div_fmax_ghz"] = res[1]
    return figs
