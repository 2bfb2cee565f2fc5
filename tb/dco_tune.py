"""Part dco_tune of the `blocks` bench: band and fine sweeps of the DCO at this corner.

One deck is one transient of spice/dco.spice (dco_core + coil + bias_mirror) with its tank loaded by
the real dco_buf when that cell is in this run's netlist (its vdd_ck through 1 ohm and 20 pF; else a
30 fF cparasitic a node), the
codes held per segment (settle, then measure).  Frequency comes from linearly interpolated rising
zero crossings of v(outp)-v(outn), averaged over the segment's measuring window; trap at a fixed
step of 1.1 ps (>= 200 steps a cycle up to 4.5 GHz; every window is checked).  The trapezoidal
rule lowers the frequency by (w h)^2/12, about 0.01 %: the figures are as simulated, uncorrected.

Runs (at most common.jobs() ngspice at once):
  locate  every 8th band and the top band at fine 32, to place the bands in use;
  bands   each band near 3.9-4.1 GHz (margin of 3 bands each side) at fine 0, 32 and 63;
          about 15 minutes a corner with 2 jobs (1 ms a step, 1.1 ps steps);
  ends    fine 0, 1, 62, 63 at the lowest and highest band in use, longer windows;
  tailc   small-signal capacitance of the tail node at 2 f0 with fine code 0 and 63, at the
          tail's mean voltage from the transient (dco_core's copy with its tail made a port).
Figures: cover_low_ghz, cover_high_ghz, band_overlap_min_mhz, fine_step_min_khz, fine_step_max_khz,
fine_over_coarse, ceff_step_af, desens_factor, and of its own dco_power_mw, dco_amp_vpk (differential
peak), dco_tail_v, fine_gain_khz (signed: kHz a unit as the code rises, band nearest 4.0 GHz),
fine_spread (largest over smallest mean step over the bands in use), mim_frac_low (cap_cmim plus
wire load over the tank at band 127, from the netlist's sizes), bands_in_use.
Per-band data: dco_tune/bands.csv (and locate.csv) in the run folder, read by tb/plot_tuning.py.
"""
import csv
import math
import os
import re

import numpy as np

import common

H = 1.1e-12            # fixed trap step: 227 steps a cycle at 4.0 GHz, 202 at 4.5 GHz
MIN_STEPS = 200        # steps a cycle every measuring window must have
NFINE = 64
F_LO, F_HI, F_MID = 3.9e9, 4.1e9, 4.0e9
MARGIN = 3             # bands measured beyond the predicted bands in use, each side
EDGE = 20e-12          # rise/fall of the code sources
SETTLE_COARSE = 6e-9   # hold after a band change: the switch nodes settle in about 3 ns (measured)
SETTLE_FINE = 1.5e-9   # hold after a fine change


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
    """Voltage sources of the 7 coarse and 64 fine lines for segments [(t0, coarse, fine)]."""
    lines = []
    for k in range(7):
        pts = [(t0, vdd if (band >> k) & 1 else 0.0) for t0, band, _ in segs]
        lines.append("Vc%d coarse%d 0 PWL(%s)" % (k, k, _pwl(pts)))
    for k in range(NFINE):
        pts = [(t0, vdd if fine > k else 0.0) for t0, _, fine in segs]
        lines.append("Vf%d fine%d 0 PWL(%s)" % (k, k, _pwl(pts)))
    return "\n".join(lines)


def _ports():
    return ("outp outn " + " ".join("coarse%d" % k for k in range(6, -1, -1)) + " "
            + " ".join("fine%d" % k for k in range(NFINE - 1, -1, -1)) + " iref vdd_dco 0")


def _tran(c, wd, name, plan, meas):
    """One transient over the segments of plan [(coarse, fine, settle)]: each segment holds its codes
    for settle, then is measured for meas.  Returns one dict a segment."""
    t_first = 3e-9                                   # start-up before the first segment's settling
    starts, t = [], t_first
    for _, _, settle in plan:
        starts.append(t)
        t += settle + meas
    tstop = t
    segs = [(starts[i] if i else 0.0, b, f) for i, (b, f, _) in enumerate(plan)]
    load, _ = _load_lines(c)
    data = os.path.join(wd, name + ".dat")
    deck = f"""* dco_tune {name}: DCO band/fine segments, {len(plan)} in {tstop*1e9:.1f} ns
{common.includes(c, 'coil.spice', 'dco.spice')}
Vdd vdd_dco 0 {{vdd}}
Iref vdd_dco iref 50u
Xdco {_ports()} dco
{load}{_code_sources(segs, c['vdd'])}
.ic v(outp)={c['vdd'] + 0.05} v(outn)={c['vdd'] - 0.05}
.option method=trap
.save v(outp) v(outn) v(xdco.xcore.tail) i(vdd)
.control
set num_threads=1
tran {H} {tstop} 0 {H}
let vd = v(outp) - v(outn)
let vt = v(xdco.xcore.tail)
let idd = -i(vdd)
wrdata {data} vd vt idd
.endc
.end
"""
    common.ngspice(deck, wd, name + ".sp")
    raw = np.loadtxt(data)
    t, vd, vt, idd = raw[:, 0], raw[:, 1], raw[:, 3], raw[:, 5]
    os.remove(data)
    out = []
    for i, (b, f, settle) in enumerate(plan):
        t0 = starts[i] + settle
        out.append(dict(coarse=b, fine=f, **_window(t, vd, vt, idd, t0, t0 + meas, f"{name} segment {i} ({b},{f})")))
    return out


def _window(t, vd, vt, idd, t0, t1, where):
    sel = (t >= t0) & (t <= t1)
    tt, vv = t[sel], vd[sel]
    up = np.nonzero((vv[:-1] < 0) & (vv[1:] >= 0))[0]
    if len(up) < 8:
        raise common.BenchError(f"{where}: {len(up)} rising crossings: the DCO does not oscillate")
    tc = tt[up] - vv[up] * (tt[up + 1] - tt[up]) / (vv[up + 1] - vv[up])
    n = len(tc) - 1
    f = n / (tc[-1] - tc[0])
    span = (tc[0] <= tt) & (tt <= tc[-1])
    steps = np.count_nonzero(span) / n
    if steps < MIN_STEPS:
        raise common.BenchError(f"{where}: {steps:.0f} steps a cycle, fewer than {MIN_STEPS}")
    # supply current and tail voltage averaged over whole cycles (trapezoidal in time)
    ts = tt[span]
    iw = np.trapezoid(idd[sel][span], ts) / (ts[-1] - ts[0])
    vtw = np.trapezoid(vt[sel][span], ts) / (ts[-1] - ts[0])
    return dict(f=f, amp=float(np.max(np.abs(vv))), idd=float(iw), vtail=float(vtw), steps=float(steps))


def _split(plan, n):
    """Cut a plan into n contiguous runs (for common.parallel)."""
    k = max(1, math.ceil(len(plan) / n))
    return [plan[i:i + k] for i in range(0, len(plan), k)]


def _run_plan(c, wd, tag, plan, meas):
    """plan [(coarse, fine, settle)], cut into common.jobs() runs; a run's first segment settles
    for at least SETTLE_COARSE after the start-up."""
    parts = _split(plan, common.jobs())
    parts = [[(p[0][0], p[0][1], max(p[0][2], SETTLE_COARSE))] + p[1:] for p in parts]
    res = common.parallel(lambda a: _tran(c, wd, f"{tag}{a[0]}", a[1], meas), list(enumerate(parts)))
    return [r for part in res for r in part]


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
Iref vdd_dco iref 50u
Xb iref vbias vdd_dco 0 bias_mirror
Xc vdd_dco vdd_dco vbias {cores} {fines} vdd_dco 0 tail dco_core_tp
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


def _mim_fraction(c, f_low):
    """cap_cmim plus wire load over the tank capacitance (a node) at band 127, from the netlist's
    device sizes (cap_cmim 1.5 fF/um2 + 40 aF/um at typical, scaled as the kit's cap corner) and
    the measured frequency there.  An estimate for the DR-7 budget, not a simulation figure."""
    text = _netlist_text(c)
    m = re.search(r"^\.subckt\s+dco_core\s(.*?)^\.ends", text, re.M | re.S | re.I)
    body = m.group(1) if m else ""
    mim = 0.0
    for w, l, mm in re.findall(r"^XCA\d+\s+outp\s+\S+\s+cap_cmim\s+w=([0-9.e-]+)u?\s+l=([0-9.e-]+)u?\s+m=(\d+)", body, re.M):
        w, l = float(w), float(l)
        mim += int(mm) * (1.5 * w * l + 0.04 * 2 * (w + l)) * 1e-15
    wire = 0.0
    for val in re.findall(r"^XCW[PN]?\s+outp\s+\S+\s+cparasitic\s+C=([0-9.]+)f", body, re.M):
        wire += float(val) * 1e-15
    capscale = {"typ": 1.0, "slow": 1.1, "fast": 0.9}.get(c["name"], 1.0)
    ctank = 2.0 / ((2 * math.pi * f_low) ** 2 * _coil_l(c))
    return capscale * (mim + wire) / ctank


def run(c):
    wd = common.workdir(c, "dco_tune")
    L = _coil_l(c)
    vdd = c["vdd"]

    # 1. locate: every 8th band at fine 32
    loc_codes = list(range(0, 128, 8)) + [127]
    loc = _run_plan(c, wd, "locate", [(b, 32, SETTLE_COARSE) for b in loc_codes], 2.5e-9)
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
    # the bands whose frequency at fine 32 lies within 3.9-4.1 GHz widened by one fine half-range
    halfrange = 0.5 * (freqs[0] - freqs[-1]) / 127 * 1.5
    fgrid = np.interp(np.arange(128), codes, freqs)
    near = [k for k in range(128) if F_LO - 4 * halfrange <= fgrid[k] <= F_HI + 4 * halfrange]
    if not near:
        raise common.BenchError(f"locate: no band near 3.9-4.1 GHz (band 0 {freqs[0]/1e9:.3f}, "
                                f"band 127 {freqs[-1]/1e9:.3f} GHz)")
    lo_b, hi_b = max(0, min(near) - MARGIN), min(127, max(near) + MARGIN)

    # 2. bands: fine 0, 32, 63 of each band lo_b..hi_b
    plan = []
    for b in range(lo_b, hi_b + 1):
        seq = (0, 32, NFINE - 1) if (b - lo_b) % 2 == 0 else (NFINE - 1, 32, 0)
        plan += [(b, f, SETTLE_COARSE if i == 0 else SETTLE_FINE) for i, f in enumerate(seq)]
    res = _run_plan(c, wd, "bands", plan, 2.5e-9)
    band = {}
    for r in res:
        band.setdefault(r["coarse"], {})[r["fine"]] = r
    rows = []
    for b in sorted(band):
        d = band[b]
        f0, f32, f63 = d[0]["f"], d[32]["f"], d[NFINE - 1]["f"]
        rows.append(dict(code=b, f0=f0, f32=f32, f63=f63, lo=min(f0, f63), hi=max(f0, f63),
                         amp=d[32]["amp"], idd=d[32]["idd"], vtail=d[32]["vtail"]))
    with open(os.path.join(wd, "bands.csv"), "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["code", "f_fine0_hz", "f_fine32_hz", "f_fine63_hz", "amp_vpk_diff", "idd_a", "vtail_v"])
        for r in rows:
            w.writerow([r["code"], "%.1f" % r["f0"], "%.1f" % r["f32"], "%.1f" % r["f63"],
                        "%.4f" % r["amp"], "%.6g" % r["idd"], "%.4f" % r["vtail"]])

    inuse = [r for r in rows if r["hi"] >= F_LO and r["lo"] <= F_HI]
    if not inuse:
        raise common.BenchError("bands: no band reaches into 3.9-4.1 GHz")
    if inuse[0]["code"] == lo_b and lo_b > 0 or inuse[-1]["code"] == hi_b and hi_b < 127:
        raise common.BenchError("bands: the bands in use reach the edge of the measured set")
    mid = min(rows, key=lambda r: abs(r["f32"] - F_MID))
    sign = 1.0 if mid["f63"] > mid["f0"] else -1.0   # +1: a higher fine code raises the frequency

    # coverage: the connected union of the fine ranges that holds 4.0 GHz (else the nearest band)
    ivs = sorted((r["lo"], r["hi"]) for r in rows)
    lo, hi = mid["lo"], mid["hi"]
    grown = True
    while grown:
        grown = False
        for a, b in ivs:
            if a <= hi and b >= lo and (a < lo or b > hi):
                lo, hi = min(lo, a), max(hi, b)
                grown = True
    cover_low, cover_high = lo, hi       # (if 4.0 GHz is not covered, the component found stands)

    codes_in = [r["code"] for r in inuse]
    byc = {r["code"]: r for r in rows}
    overlaps, csteps = [], []
    for k in codes_in:
        if k + 1 in codes_in:
            a, b = byc[k], byc[k + 1]
            overlaps.append(min(a["hi"], b["hi"]) - max(a["lo"], b["lo"]))
            csteps.append(abs(a["f32"] - b["f32"]))
    if not overlaps:
        raise common.BenchError("bands: fewer than two adjacent bands in use")
    means = [sign * (r["f63"] - r["f0"]) / (NFINE - 1) for r in inuse]
    ranges = [abs(r["f63"] - r["f0"]) for r in inuse]

    # 3. ends: local steps at both ends of the fine range, lowest and highest band in use
    eb = sorted({inuse[0]["code"], inuse[-1]["code"]})
    plan = [(b, f, SETTLE_COARSE if f == 0 else 3e-9) for b in eb for f in (0, 1, NFINE - 2, NFINE - 1)]
    ends = _run_plan(c, wd, "ends", plan, 6.0e-9)
    e = {(r["coarse"], r["fine"]): r["f"] for r in ends}
    local = []
    for b in eb:
        local.append(sign * (e[(b, 1)] - e[(b, 0)]))
        local.append(sign * (e[(b, NFINE - 1)] - e[(b, NFINE - 2)]))
    steps_all = means + local

    # 4. effective and tail capacitance of one unit, at the band nearest 4.0 GHz
    f = mid["f32"]
    dfu = (mid["f63"] - mid["f0"]) / (NFINE - 1)
    ctank = 1.0 / ((2 * math.pi * f) ** 2 * L)          # differential tank capacitance
    ceff = 2 * ctank * abs(dfu) / f
    ct0, ct63 = _tail_cap(c, wd, mid["code"], mid["vtail"], 2 * f)
    dct = (ct0 - ct63) / (NFINE - 1)
    lowband = byc.get(127)

    figs = {
        "cover_low_ghz": cover_low / 1e9,
        "cover_high_ghz": cover_high / 1e9,
        "band_overlap_min_mhz": min(overlaps) / 1e6,
        "fine_step_min_khz": min(steps_all) / 1e3,
        "fine_step_max_khz": max(steps_all) / 1e3,
        "fine_over_coarse": min(ranges) / max(csteps),
        "ceff_step_af": ceff * 1e18,
        "desens_factor": dct / ceff,
        "dco_power_mw": mid["idd"] * vdd * 1e3,
        "dco_amp_vpk": mid["amp"],
        "dco_tail_v": mid["vtail"],
        "fine_gain_khz": dfu / 1e3,
        "fine_spread": max(means) / min(means) if min(means) > 0 else -1.0,
        "coarse_step_max_mhz": max(csteps) / 1e6,
        "tail_unit_af": dct * 1e18,
        "bands_in_use": float(len(inuse)),
        "band_top_ghz": freqs[0] / 1e9,
        "band_bottom_ghz": freqs[-1] / 1e9,
        "mim_frac_low": _mim_fraction(c, freqs[-1]) if lowband is None else _mim_fraction(c, lowband["f32"]),
    }
    with open(os.path.join(wd, "summary.txt"), "w") as fh:
        _, loadname = _load_lines(c)
        fh.write(f"corner {c['name']} load {loadname} bands measured {lo_b}..{hi_b} "
                 f"in use {codes_in[0]}..{codes_in[-1]} mid band {mid['code']}\n")
        fh.write(f"local steps (Hz, lowest/highest band in use, low end, high end): {local}\n")
        fh.write(f"tail C at 2f0: code0 {ct0:.4e} code63 {ct63:.4e}\n")
        for k, v in figs.items():
            fh.write(f"{k} = {v:.6g}\n")
    return figs
