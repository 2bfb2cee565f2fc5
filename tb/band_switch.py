"""Part band_switch of the `blocks` bench: one 63 to 64 band switch through the core's latch.

The worst handover of the band search and of TRACK (DR-30): six bits fall and bit 6 rises, a
63-LSB swing that lasts as long as the bits' skew.  One transient of spice/dco.spice (dco_core,
coil, bias_mirror) with the tank loaded as dco_tune loads it, fine code 32, trap at dco_tune's
fixed step H_TUNE (4 ps).  The coarse latch's clock cclk comes from the real ref_buf (REF's own
cell, from a 50 ohm source with 100 ps ramps, as the loop deck's REF) when ref_buf is in this
run's cells, else from an ideal source with 30 ps ramps.  Timeline: cclk high (the latch
transparent, band 63) to T_FALL, where the latch closes; the coarse inputs go to 64 at T_DATA
(as the logic launches them on REF fall); cclk rises at T_RISE and the latch passes all seven bits
together.  t_L, the latch edge, is cclk's vdd/2 crossing at the core's pin.

Measurement (phase_step): the rising zero crossings of v(outp) - v(outn) (dco_tune's cubic roots)
numbered in order; a line of cycle number against time fitted over the window BEFORE (band 63)
and one over AFTER (band 64, after the switch nodes have settled), both taken to t_L.  An ideal
instantaneous step at t_L keeps the phase there, so the DCO's phase gained over that ideal is
dphi = phi_after(t_L) - phi_before(t_L) (cycles).  Figures:
  bsw_phase_step_ps  dphi / f64, ps of the DCO (positive: the real clock ahead of the ideal step);
  bsw_delay_ps       dphi / (f63 - f64): the delay after t_L of the instantaneous step that gives
                     the same phase (the effective delay the model applies to a coarse change);
  bsw_f63_ghz, bsw_f64_ghz  the two bands' frequencies (unwarped, dco_tune's rule);
  bsw_gate_delay_ps  bit 6's driven gate line (cg6, rising) at vdd/2 after t_L;
  bsw_skew_ps        the latest less the earliest vdd/2 crossing of the seven lines cg0..cg6;
  bsw_settle_ns      the first time after t_L from which every WIN window's frequency lies within
                     SETTLE_TOL of band 64's (the switch nodes of the 63 units turned off pumping
                     to their bias); bsw_node_settle_ns the same for bit 5's switch node sa5 (its
                     mean over each 5 whole cycles within NODE_TOL of the line fitted to its final
                     level over AFTER: the bias drifts slowly with the bias mirror's start-up);
                     bsw_node_v, its final level; bsw_settle_wait_ns, the
                     band search's wait after a code change (rtl/regs.sv's reset value of `settle`,
                     REF cycles, at 125 MHz), which the part fails unless both settle times lie
                     within it;
  bsw_fit_rms_ps     the rms of the crossings about their lines (both windows);
  bsw_drift_khz_ns   the drift common to both windows (the fixed capacitance's bias settling from
                     the start-up), taken out of the step, the settle time and the halves' check;
  bsw_cpu_min        this part's CPU time (its ngspice run, user plus system).
The AFTER window's two halves must agree in frequency within HALVES_TOL, and the BEFORE window
must end before the coarse inputs move, else the part fails (not settled, or the windows are
wrong).
"""
import os
import re

import numpy as np

import common
import dco_tune

FINE = 32
T_FALL = 9.0e-9        # latch closes (the start-up kick settles by 6.5 ns at every corner)
T_DATA = 10.0e-9       # coarse inputs 63 -> 64 (the logic's launch on REF fall)
T_RISE = 13.0e-9       # cclk rises: the latch edge (half a REF cycle after the fall, less 1 ns)
BEFORE = (6.5e-9, 9.9e-9)           # band 63's window: after the start, before the inputs move
AFTER = (14.0e-9, 30.0e-9)          # band 64's window, from t_L (the switch nodes settle first)
T_STOP = T_RISE + AFTER[1] + 1.5e-9    # t_L comes after T_RISE by ref_buf's delay
# the run ends 0.37 of a step after T_STOP: the steps run on a grid from the REF source's
# breakpoints (multiples of 50 ps, 2 ps off a 4 ps grid), and a stop on that grid (4.45e-8 at fast,
# 4.4502e-8 at typ and slow on the extracted core) left a 5e-24 s last step: 'Timestep too small'
STOP_PAST = 0.37
WIN = 1.2e-9           # frequency and node windows of the settle times
SETTLE_TOL = 10e3      # Hz: an eighth of a fine unit (about 80 kHz)
HALVES_TOL = 10e3      # Hz: AFTER's halves, the common drift taken out
NODE_TOL = 1e-3        # V: the switch node's mean
EDGE_IDEAL = 30e-12    # cclk's ramps without ref_buf
REF_RAMP = 100e-12     # the reference source's ramps into ref_buf (as the loop deck's)


def _lines(tc, t_l, before, after):
    """Cycle number against time: (f_before, phase_before(t_l), f_after, phase_after(t_l), rms s)
    from the crossings tc (numbered 0.. in order) inside the two windows: a line in each window
    and one curvature shared by both (the slow drift common to both bands: the fixed capacitance's
    bias settling from the start-up), so the two lines meet t_l free of that drift."""
    tc = np.asarray(tc, float)
    if tc.size < 4 or not np.all(np.isfinite(tc)) or np.any(np.diff(tc) <= 0):
        raise common.BenchError("band_switch: the crossings are too few, not numbers or not rising")
    if not (before[0] < before[1] <= t_l <= after[0] < after[1]):
        raise common.BenchError(f"band_switch: windows {before}, {after} do not bracket t_L {t_l}")
    n = np.arange(tc.size, dtype=float)
    rows, ys = [], []
    for j, (lo, hi) in enumerate((before, after)):
        sel = (tc >= lo) & (tc <= hi)
        if np.count_nonzero(sel) < 8:
            raise common.BenchError(f"band_switch: {np.count_nonzero(sel)} crossings in {lo}..{hi}")
        x = (tc[sel] - t_l) * 1e9                     # ns, for the conditioning
        one, zero = np.ones_like(x), np.zeros_like(x)
        rows.append(np.stack([one, x, zero, zero, x * x] if j == 0 else [zero, zero, one, x, x * x], 1))
        ys.append(n[sel])
    m, y = np.concatenate(rows), np.concatenate(ys)
    p, *_ = np.linalg.lstsq(m, y, rcond=None)
    fa, fb = p[1] * 1e9, p[3] * 1e9
    res = (y - m @ p) / (0.5 * (fa + fb))
    return fa, p[0], fb, p[2], float(np.sqrt(np.mean(res ** 2))), 2.0 * p[4] * 1e18


def phase_step(tc, t_l, before=None, after=None):
    """The phase step of a band switch at t_l from the DCO's rising crossings tc: dphi (cycles)
    over an ideal instantaneous step at t_l, f_before, f_after (Hz), the step in ps of the DCO
    (dphi / f_after), the effective delay (dphi / (f_before - f_after), s) and the fit's rms (s)."""
    before = before or (t_l + BEFORE[0] - T_RISE, t_l + BEFORE[1] - T_RISE)
    after = after or (t_l + AFTER[0], t_l + AFTER[1])
    fa, pa, fb, pb, rms, drift = _lines(tc, t_l, before, after)
    dphi = pb - pa
    if abs(fa - fb) <= 1e-7 * abs(fb):
        raise common.BenchError("band_switch: the two bands have one frequency")
    return dict(dphi=dphi, f_before=fa, f_after=fb, step_s=dphi / fb, delay_s=dphi / (fa - fb), rms_s=rms,
                drift_hz_s=drift)


def window_freqs(tc, t0, t1, win=WIN, hop=0.25e-9):
    """(start, frequency) of windows of length win from t0 to t1 in steps of hop: (crossings - 1)
    over the time from the first to the last inside each."""
    tc = np.asarray(tc, float)
    out = []
    t = t0
    while t + win <= t1 + 1e-15:
        x = tc[(tc >= t) & (tc <= t + win)]
        if x.size < 3:
            raise common.BenchError(f"band_switch: {x.size} crossings in the window at {t * 1e9:.2f} ns")
        out.append((t, (x.size - 1) / (x[-1] - x[0])))
        t += hop
    return out


def node_means(t, v, tc, t0, t1, ncyc=5):
    """(start, mean) of v over each run of ncyc whole DCO cycles (crossing i to i + ncyc) that
    starts at or after t0 and ends by t1: a whole-cycle mean, free of the swing."""
    t, v, tc = np.asarray(t, float), np.asarray(v, float), np.asarray(tc, float)
    idx = np.nonzero((tc >= t0) & (tc <= t1))[0]
    out = []
    for i in idx:
        if i + ncyc >= tc.size or tc[i + ncyc] > t1:
            break
        a, b = tc[i], tc[i + ncyc]
        sel = (t >= a) & (t <= b)
        tt = np.concatenate(([a], t[sel], [b]))
        vv = np.concatenate(([np.interp(a, t, v)], v[sel], [np.interp(b, t, v)]))
        out.append((a, float(np.trapezoid(vv, tt) / (b - a))))
    if len(out) < 2:
        raise common.BenchError("band_switch: too few whole-cycle windows for the switch node")
    return out


def settle_to_line(points, fit_from, tol):
    """The first start from which every point lies within tol of the line fitted to the points
    that start at or after fit_from (a drift of the final level taken out); None if the last
    points do not; also the line's slope (per second)."""
    x = np.array([p[0] for p in points])
    y = np.array([p[1] for p in points])
    sel = x >= fit_from
    if np.count_nonzero(sel) < 3:
        raise common.BenchError("band_switch: too few points to fit the final level")
    k, c0 = np.polyfit(x[sel], y[sel], 1)
    return settle_from(list(zip(x, y - (k * x + c0))), 0.0, tol), k


def settle_from(points, final, tol):
    """The first start time from which every later point lies within tol of final; None if the
    last point does not."""
    ok = [abs(v - final) <= tol for _, v in points]
    if not ok or not ok[-1]:
        return None
    k = len(ok)
    while k > 0 and ok[k - 1]:
        k -= 1
    return points[k][0]


def crossing(t, v, level, rising, after):
    """First time after `after` at which v crosses level in the given sense (linear between samples)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    s = (v[:-1] < level) & (v[1:] >= level) if rising else (v[:-1] > level) & (v[1:] <= level)
    i = np.nonzero(s & (t[1:] > after))[0]
    if i.size == 0:
        raise common.BenchError(f"band_switch: no {'rising' if rising else 'falling'} crossing of {level:.3f} V")
    i = i[0]
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def settle_wait_default():
    """The band search's wait after a code change: rtl/regs.sv's reset value of settle (REF cycles)."""
    path = os.path.join(common.ROOT, "rtl", "regs.sv")
    text = open(path).read()
    m = re.search(r"^\s*r_chk\s*<=\s*\{\s*2'b[01]{2}\s*,\s*6'd(\d+)\s*,\s*8'd\d+\s*\}\s*;", text, re.M)
    if not m:
        raise common.BenchError(f"{path}: no reset value of r_chk (settle in its bits 13:8)")
    return int(m.group(1))


def _cclk_lines(c):
    """cclk's source: the real ref_buf from a 50 ohm source (when in this run's cells), else ideal."""
    v = c["vdd"]
    pts = f"0 {v} {T_FALL:g} {v} {T_FALL + REF_RAMP:g} 0 {T_RISE - REF_RAMP / 2:g} 0 {T_RISE + REF_RAMP / 2:g} {v}"
    if dco_tune._has_cell(c, "ref_buf"):
        # the edge at the reference's source is placed so that its middle lands where the ideal's
        # would; the cell's own delay then moves t_L, which the part reads at the pin
        # ref_buf on its own supply (the tank's load may hold dco_buf on vdd_ck)
        return (f"Vrs rsrc 0 PWL({pts})\nRrs rsrc ref_in 50\nXrb ref_in cclk vckr 0 ref_buf\n"
                "Vckr vckr 0 {vdd}\n"), "ref_buf"
    e = EDGE_IDEAL
    pts = f"0 {v} {T_FALL:g} {v} {T_FALL + e:g} 0 {T_RISE - e / 2:g} 0 {T_RISE + e / 2:g} {v}"
    return f"Vcclk cclk 0 PWL({pts})\n", "ideal"


def run(c):
    wd = common.workdir(c, "band_switch")
    h = dco_tune.H_TUNE
    load, _ = dco_tune._load_lines(c)
    src = dco_tune._code_sources([(0.0, 63, FINE), (T_DATA, 64, FINE)], c["vdd"])
    src = "\n".join(l for l in src.split("\n") if not l.startswith("Vcclk"))
    ck, ckname = _cclk_lines(c)
    data = os.path.join(wd, "bsw.dat")
    gates = [f"v(xdco.xcore.cg{k})" for k in range(7)]
    saves = ["v(outp)", "v(outn)", "v(cclk)", "v(xdco.xcore.sa5)"] + gates
    deck = f"""* band_switch: band 63 -> 64 through the coarse latch at fine {FINE}
{common.includes(c, 'coil.spice', 'dco.spice')}
Vdd vdd_dco 0 {{vdd}}
Iref vdd_dco iref {common.IREF}
Xdco {dco_tune._ports()} dco
{load}{src}
{ck}
.ic v(outp)={c['vdd'] + 0.05} v(outn)={c['vdd'] - 0.05}
.option method=trap
.save {' '.join(saves)}
.control
set num_threads=1
tran {h} {T_STOP + STOP_PAST * h:.15g} 0 {h}
wrdata {data} {' '.join(saves)}
.endc
.end
"""
    t0 = os.times()
    common.ngspice(deck, wd, "bsw.sp")
    t1 = os.times()
    raw = np.loadtxt(data)
    os.remove(data)
    raw = raw[np.concatenate(([True], np.diff(raw[:, 0]) > 0))]
    if raw.ndim != 2 or raw.shape[1] != 2 * len(saves):
        raise common.BenchError(f"band_switch: wrdata gave {raw.shape}, not {len(saves)} vectors")
    t = raw[:, 0]
    w = [raw[:, 2 * i + 1] for i in range(len(saves))]
    vd, vck, sa5, cg = w[0] - w[1], w[2], w[3], w[4:]
    vh = 0.5 * c["vdd"]
    t_l = crossing(t, vck, vh, True, T_FALL + 1e-9)
    tc = dco_tune._crossings(t, vd)
    ps = phase_step(tc, t_l)
    # the frequencies unwarped as dco_tune's (the step's phase is a count of cycles: no warp)
    f63, f64 = dco_tune._unwarp(ps["f_before"], h), dco_tune._unwarp(ps["f_after"], h)
    # the gate lines at vdd/2: bit 6 rises, bits 0..5 fall
    tg = [crossing(t, cg[k], vh, k == 6, t_l - 0.5e-9) for k in range(7)]
    # settled: the AFTER window's halves agree
    a0, a1 = t_l + AFTER[0], t_l + AFTER[1]
    mid = 0.5 * (a0 + a1)
    # each half's frequency less the common drift (at its centre)
    fh = [(len(x) - 1) / (x[-1] - x[0]) - ps["drift_hz_s"] * (0.5 * (x[0] + x[-1]) - t_l) for x in
          (tc[(tc >= a0) & (tc <= mid)], tc[(tc >= mid) & (tc <= a1)])]
    pts = [(a, f - ps["drift_hz_s"] * (a + 0.5 * WIN - t_l))
           for a, f in window_freqs(tc, t_l + 0.25e-9, a1)]
    ts = settle_from(pts, ps["f_after"], SETTLE_TOL)
    # bit 5's switch node: its whole-cycle mean against the line of its final level (the bias
    # drifts with the bias mirror's start-up)
    npts = node_means(t, sa5, tc, t_l + 0.25e-9, a1)
    tn, drift = settle_to_line(npts, a0, NODE_TOL)
    fin = float(np.mean([p[1] for p in npts if p[0] >= a0]))
    with open(os.path.join(wd, "windows.txt"), "w") as fh_:
        fh_.write(f"t_L {t_l * 1e9:.4f} ns; band 64 {ps['f_after'] / 1e9:.6f} GHz; sa5 final {fin:.4f} V\n")
        fh_.write("after t_L (ns), window frequency less band 64's (kHz)\n")
        for (a, f) in pts:
            fh_.write(f"{(a - t_l) * 1e9:.2f} {(f - ps['f_after']) / 1e3:.2f}\n")
        fh_.write(f"sa5 over 5 whole cycles (ns after t_L, V); final level's drift {drift * 1e-9 * 1e3:.3f} mV/ns\n")
        for (a, vn) in npts:
            fh_.write(f"{(a - t_l) * 1e9:.3f} {vn:.5f}\n")
    if abs(fh[1] - fh[0]) > HALVES_TOL:
        raise common.BenchError(f"band_switch: band 64 not settled in its window ({fh[0] / 1e9:.6f}, "
                                f"then {fh[1] / 1e9:.6f} GHz; see {wd}/windows.txt)")
    if ts is None or tn is None:
        raise common.BenchError("band_switch: the frequency or the switch node had not settled by the "
                                f"AFTER window's end (see {wd}/windows.txt)")
    wait_ns = settle_wait_default() * 8.0
    figs = {
        "bsw_phase_step_ps": ps["step_s"] * 1e12,
        "bsw_delay_ps": ps["delay_s"] * 1e12,
        "bsw_f63_ghz": f63 / 1e9,
        "bsw_f64_ghz": f64 / 1e9,
        "bsw_gate_delay_ps": (tg[6] - t_l) * 1e12,
        "bsw_skew_ps": (max(tg) - min(tg)) * 1e12,
        "bsw_settle_ns": (ts - t_l) * 1e9,
        "bsw_node_settle_ns": (tn - t_l) * 1e9,
        "bsw_node_v": fin,
        "bsw_settle_wait_ns": wait_ns,
        "bsw_fit_rms_ps": ps["rms_s"] * 1e12,
        "bsw_drift_khz_ns": ps["drift_hz_s"] * 1e-12,
        "bsw_cpu_min": ((t1.children_user - t0.children_user)
                        + (t1.children_system - t0.children_system)) / 60,
    }
    with open(os.path.join(wd, "summary.txt"), "w") as fh_:
        fh_.write(f"corner {c['name']}: band 63 -> 64 at fine {FINE}, cclk from {ckname}, t_L "
                  f"{t_l * 1e9:.4f} ns, trap at {h * 1e12:g} ps\n")
        fh_.write("gate lines at vdd/2 after t_L (ps): "
                  + ", ".join(f"cg{k} {(x - t_l) * 1e12:.1f}" for k, x in enumerate(tg)) + "\n")
        fh_.write("window frequency after t_L (ns, kHz from band 64): "
                  + ", ".join(f"{(a - t_l) * 1e9:.2f} {(f - ps['f_after']) / 1e3:.1f}" for a, f in pts) + "\n")
        for k, v in figs.items():
            fh_.write(f"{k} = {v:.6g}\n")
    if max(figs["bsw_settle_ns"], figs["bsw_node_settle_ns"]) > wait_ns:
        common.emit(figs)
        raise common.BenchError(f"band_switch: the switch settles in {max(ts, tn) - t_l:.3g} s, beyond the "
                                f"band search's wait of {wait_ns:g} ns")
    return figs
