"""The loop bench's measurements (tb/loop.py), as pure functions of waveforms and sequences.

Times in seconds, voltages in volts, unless a name says otherwise.  Each function raises
MeasureError when its input cannot give the figure (too few edges, an edge without a partner,
a sweep that never flips); a figure is never guessed.  Tested in tests/test_loop_measure.py.

    crossings(t, v, level, edge)      interpolated times where v crosses level (rise or fall)
    pair_edges(ref, div, span)        DIV - REF for each REF rise, with its own DIV rise
    sample(t, v, at)                  v at given times (linear between points)
    mean_over(t, v, a, b)             time average of v over [a, b] (trapezoids)
    lock_cycle(err, win, last, centre) first cycle after which err stays within win of its mean
    duty(rises, falls)                high time over period, percent, whole periods only
    preset_residual(f, f_t, kf)       frequency residual in fine units
    tie_from_sweep(err, early)        the detector's tie from a sweep across it
    worse_sign(pos, neg)              the sign of the step whose run locks later
    step_error_pct(model, tran, ...)  rms difference of two step responses, % of the step
    code_match(model, tran, ...)      1 if the codes agree within a unit over the first cycles
    read_raw(path)                    an ngspice binary raw file: {name: numpy array}
"""
import math

import numpy as np


class MeasureError(ValueError):
    """The input does not give the figure."""


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level going up (edge='rise') or down ('fall'), each linearly
    interpolated between the two points around it.  A point exactly on the level counts as above
    it, so a sample that touches the level is one crossing, never two."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or len(t) < 2:
        raise MeasureError("crossings: t and v must be 1-D and of one length >= 2")
    if not np.all(np.diff(t) >= 0):
        raise MeasureError("crossings: time is not increasing")
    above = v >= level
    if edge == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"crossings: edge {edge!r} is neither 'rise' nor 'fall'")
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pair_edges(ref, div, span):
    """Phase error DIV - REF for each REF rise, against the DIV rise nearest it.

    Each REF rise must have exactly one DIV rise within +-span of it (span below half a period):
    none, or two (a double crossing, e.g. kickback on a slow edge), fails the measurement."""
    div = np.asarray(div, dtype=float)
    err = []
    for k, r in enumerate(ref):
        near = div[np.abs(div - r) <= span]
        if len(near) != 1:
            raise MeasureError(f"pair_edges: REF rise {k} at {r:.6e} s has {len(near)} DIV rises "
                               f"within {span:.3g} s")
        err.append(float(near[0] - r))
    return err


def sample(t, v, at):
    """v at the times `at`, linear between points; a time outside the waveform fails."""
    t = np.asarray(t, dtype=float)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if len(t) < 2 or at.min() < t[0] or at.max() > t[-1]:
        raise MeasureError("sample: a time outside the waveform")
    return np.interp(at, t, np.asarray(v, dtype=float))


def mean_over(t, v, a, b):
    """Time average of v over [a, b] by trapezoids on the waveform's own points (the end points
    interpolated); [a, b] must lie inside the waveform and b > a."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (b > a) or a < t[0] or b > t[-1]:
        raise MeasureError(f"mean_over: [{a:.6e}, {b:.6e}] is empty or outside the waveform")
    inside = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inside], [b]))
    vv = np.concatenate((np.interp([a], t, v), v[inside], np.interp([b], t, v)))
    return float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt)) / (b - a))


def lock_cycle(err, win=2.5e-12, last=16, centre=5e-12):
    """The first cycle after which the error stays within +-win of its mean over the last `last`
    cycles, to the end of the run (0 if it always does).  A mean beyond +-centre (a loop held at
    an error, not at the detector's tie) never locked: len(err)."""
    err = list(err)
    if len(err) < 2 * last:
        raise MeasureError(f"lock_cycle: {len(err)} cycles, fewer than twice the last {last}")
    m = sum(err[-last:]) / last
    if abs(m) > centre:
        return len(err)
    bad = [i for i, e in enumerate(err) if abs(e - m) > win]
    return 0 if not bad else bad[-1] + 1


def duty(rises, falls):
    """Duty cycle in percent over the whole periods between the first and the last rise: each
    period's high time is from its rise to the first fall after it."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if len(rises) < 2:
        raise MeasureError("duty: fewer than two rises")
    high = 0.0
    for a, b in zip(rises[:-1], rises[1:]):
        f = falls[(falls > a) & (falls < b)]
        if len(f) != 1:
            raise MeasureError(f"duty: {len(f)} falls between the rises at {a:.6e} and {b:.6e}")
        high += f[0] - a
    return 100.0 * high / (rises[-1] - rises[0])


def preset_residual(f, f_target, kf):
    """(f - f_target) in fine units of kf Hz (kf as the fine code moves f, signed)."""
    if kf == 0 or not math.isfinite(kf):
        raise MeasureError(f"preset_residual: fine gain {kf!r}")
    return (f - f_target) / kf


def tie_from_sweep(err, early):
    """The detector's tie: the phase error (DIV - REF) at which its decision flips, from a sweep
    of the error across it.  early[k] is the decision taken on cycle k (True: DIV before REF,
    which holds for err well below the tie).  The errors must sweep one way; the decisions must
    flip exactly once, from early to late as the error grows; the tie is the middle of the two
    cycles around the flip.  Returns (tie, half the step there: the tie's uncertainty)."""
    err = [float(e) for e in err]
    early = [bool(x) for x in early]
    if len(err) != len(early) or len(err) < 3:
        raise MeasureError("tie_from_sweep: err and early differ in length, or fewer than 3")
    d = np.diff(err)
    if not (np.all(d > 0) or np.all(d < 0)):
        raise MeasureError("tie_from_sweep: the error does not sweep one way")
    order = sorted(range(len(err)), key=lambda k: err[k])
    e = [err[k] for k in order]
    s = [early[k] for k in order]
    flips = [i for i in range(len(s) - 1) if s[i] != s[i + 1]]
    if len(flips) != 1:
        raise MeasureError(f"tie_from_sweep: {len(flips)} flips of the decision in the sweep "
                           f"from {e[0]:.4g} to {e[-1]:.4g} (one needed)")
    i = flips[0]
    if not (s[i] and not s[i + 1]):
        raise MeasureError("tie_from_sweep: the decision flips from late to early as DIV gets "
                           "later (a swapped detector input or polarity)")
    return 0.5 * (e[i] + e[i + 1]), 0.5 * (e[i + 1] - e[i])


def worse_sign(pos, neg):
    """+1 or -1: the sign whose run locks later, each run given as (lock cycle, per-cycle errors);
    on equal lock cycles, the one whose errors lie further from their mean over the last 16 cycles
    (sum of squares); on a full tie, +1."""
    def key(run):
        lock, err = run
        if len(err) < 16:
            raise MeasureError("worse_sign: a run of fewer than 16 cycles")
        m = sum(err[-16:]) / 16
        return (lock, sum((e - m) ** 2 for e in err))
    return +1 if key(pos) >= key(neg) else -1


def step_error_pct(model_err, tran_err, n=40, step=20e-12):
    """rms over cycles 0..n-1 of (model - transistor) phase error, in percent of the step."""
    if len(model_err) < n or len(tran_err) < n:
        raise MeasureError(f"step_error_pct: {len(model_err)} model and {len(tran_err)} transistor "
                           f"cycles, {n} needed")
    d = np.asarray(model_err[:n], dtype=float) - np.asarray(tran_err[:n], dtype=float)
    if not np.all(np.isfinite(d)):
        raise MeasureError("step_error_pct: a value is not finite")
    return float(100.0 * math.sqrt(float(np.mean(d * d))) / abs(step))


def code_match(model_code, tran_code, n=16, tol=1):
    """1 if the model's fine code is within tol units of the transistor run's at every cycle
    0..n-1 (codes rounded to whole units first), else 0."""
    if len(model_code) < n or len(tran_code) < n:
        raise MeasureError(f"code_match: {len(model_code)} model and {len(tran_code)} transistor "
                           f"codes, {n} needed")
    for k in range(n):
        a, b = float(model_code[k]), float(tran_code[k])
        if not (math.isfinite(a) and math.isfinite(b)):
            raise MeasureError(f"code_match: cycle {k}: a code is not finite")
        if abs(round(a) - round(b)) > tol:
            return 0
    return 1


def _norm(name):
    n = name.strip().lower()
    if n.endswith("#branch"):
        return f"i({n[:-7]})"
    if not (n.startswith("v(") or n.startswith("i(")) and n != "time":
        return f"v({n})"
    return n


def read_raw(path):
    """An ngspice raw file of a transient (binary, real): {name: array}, names as v(node),
    i(source) and time, lower case."""
    with open(path, "rb") as fh:
        data = fh.read()
    pos = 0
    head = {}
    names = []
    while True:
        nl = data.find(b"\n", pos)
        if nl < 0:
            raise MeasureError(f"read_raw: {path}: no 'Binary:' line")
        line = data[pos:nl].decode("ascii", "replace")
        pos = nl + 1
        if line.startswith("Binary:"):
            break
        if line.startswith("Values:"):
            raise MeasureError(f"read_raw: {path}: an ASCII raw file (binary expected)")
        if ":" in line and not line.startswith(("\t", " ")):
            k, v = line.split(":", 1)
            head[k.strip().lower()] = v.strip()
            if k.strip().lower() == "variables":
                nv = int(head.get("no. variables", "0"))
                for _ in range(nv):
                    nl = data.find(b"\n", pos)
                    parts = data[pos:nl].decode("ascii", "replace").split()
                    pos = nl + 1
                    if len(parts) < 3:
                        raise MeasureError(f"read_raw: {path}: a garbled variable line")
                    names.append(_norm(parts[1]))
    if "complex" in head.get("flags", ""):
        raise MeasureError(f"read_raw: {path}: complex data (a transient is real)")
    try:
        nv, npt = int(head["no. variables"]), int(head["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"read_raw: {path}: no variable or point count") from None
    if len(names) != nv or nv < 2 or names[0] != "time":
        raise MeasureError(f"read_raw: {path}: variables {names} (time first, {nv} in all)")
    need = nv * npt * 8
    if len(data) - pos < need:
        raise MeasureError(f"read_raw: {path}: {len(data) - pos} bytes of data, {need} expected")
    arr = np.frombuffer(data, dtype="<f8", count=nv * npt, offset=pos).reshape(npt, nv)
    out = {n: arr[:, i].copy() for i, n in enumerate(names)}
    out["time"] = np.abs(out["time"])     # ngspice marks some points by a negative time
    return out
