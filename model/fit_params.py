#!/usr/bin/env python3
"""The real-number model's parameters (model/pll_analog.sv) from one corner's block measurements.

    python3 model/fit_params.py RUNDIR CORNER [OUT] [--run "TEXT"]
        RUNDIR: a blocks run folder of one corner (build/signoff/NAME.sim.blocks/spec/blocks/CORNER),
        OUT default model/params/CORNER.txt; TEXT names the run in the file's header (the command
        and the commit it ran at)

tb/model_part.py calls params_from() in the same bench run, with the figures that run printed;
the command above writes the committed copies for the logic bench, from a named run folder (its
command.log holds the figures).

Band table, for all 128 bands (the search visits far bands):
  measured bands (dco_tune's bands.csv, fine 0 and 63 of every band near 3.9-4.1 GHz):
      kf = (f63 - f0) / 63, the mean step; nl from the local steps at the ends (ends.csv, the
      lowest and highest band in use; linear in the code between them, held beyond):
      step(n -> n+1) = kf (1 + nl (n - 31) / 63), so nl = (s_62 - s_0) 63 / (62 kf), and
      f32 = f0 + kf (32 - nl 32 31 / 126)   (the model's S(n) = m + nl m (m+1) / 126, m = n - 32)
  other bands: 1/f^2 is linear in the bank's capacitance, so f32 is interpolated linearly in
      1/f^2 over the code between the known bands (every 16th and the top band at fine 32 from
      locate.csv, and the measured ones); kf scales as f^3 (df = f dC / 2C, C ~ 1/f^2) from the
      nearest measured band, nl is held from it.  The binary bank's own steps (its DNL) are known
      only where measured.
Temperature: f(T) / f(T0) = 1 + tc1 (T - T0) + tc2 (T - T0)^2 through dco_temp's three points
  (one band at fine 32 at -40, 27 and 110 C), T0 the corner's temperature.
Divider (div_bench at 4.0 GHz): div_restart_cycles = div_restart_delay_cycles (retimed release to
  the first DIV rise, landing index 3: div_sel 000), div_restart_cycles_n0 and _n7 =
  div_restart_delay_cycles_n0 and _n7 (indices 0 and 7; the model interpolates the others) when
  the run printed them (absent: the model takes index 3's plus n - 3 cycles), div_retime_cycles =
  div_restart_ext_ns f - div_restart_cycles (the mean wait from div_rst's fall to the retiming
  edge), tap4_lead_cycles = tap4_lead_ps f.
The logic's delays (pll_analog's own defaults until the flow measures them): fine_delay_ps, the
  REF fall to the fine lines (DR-23), and div_rst_delay_ps, the REF fall to div_rst at the divider,
  are written when the run printed logic_fine_delay_ps and logic_div_rst_delay_ps.
Detector: pd_tie_ps, pd_delay_ps; pd_meta_ps = pd_resolves_ps (the bench's decisions are right
  at |skew - tie| >= pd_resolves_ps; the model draws them at random inside half of that each
  side).
Coarse latch (blocks part band_switch): coarse_delay_ps = bsw_delay_ps, the effective delay after
  the latch edge (REF rise) of the instantaneous switch that gives a 63 to 64 switch's phase step
  (the bits' skew and their edges included); the model takes every coarse change at REF rise plus
  this delay.
Noise: the phase_noise part's white-FM level at 1 MHz and 1/f^3 corner, reference and detector
  jitter, when that part ran in the same run; otherwise the limits of the noise budget (DCO
  -108 dBc/Hz at 1 MHz, the specification's row; reference floor -150 dBc/Hz over 62.5 MHz;
  detector 0.2 ps), and noise_src says which.
"""
import csv
import math
import os
import re
import sys

NB = 128
F_DIV = 4.0e9           # div_bench's input frequency


class ParamError(RuntimeError):
    pass


def _read_csv(path, need):
    if not os.path.isfile(path):
        raise ParamError(f"{path} is missing")
    with open(path) as fh:
        rows = list(csv.DictReader(fh))
    if not rows or any(k not in rows[0] for k in need):
        raise ParamError(f"{path}: no rows or not the columns {need}")
    try:
        return [{k: float(r[k]) for k in need} for r in rows]
    except (TypeError, ValueError) as e:
        raise ParamError(f"{path}: a value that is not a number ({e})")


def read_ends(dco_dir):
    """Local steps at the ends of the fine range: {code: (step_0_to_1, step_62_to_63)} in Hz,
    signed as the code rises.  ends.csv; a run folder older than it: summary.txt's line."""
    p = os.path.join(dco_dir, "ends.csv")
    if os.path.isfile(p):
        rows = _read_csv(p, ["code", "step_low_hz", "step_high_hz"])
        return {int(r["code"]): (r["step_low_hz"], r["step_high_hz"]) for r in rows}, False
    s = os.path.join(dco_dir, "summary.txt")
    if not os.path.isfile(s):
        raise ParamError(f"neither ends.csv nor summary.txt in {dco_dir}")
    text = open(s).read()
    m = re.search(r"in use (\d+)\.\.(\d+)", text)
    v = re.search(r"local steps[^:]*:\s*\[(.*)\]", text)
    if not (m and v):
        raise ParamError(f"{s}: no bands in use or local steps")
    vals = [float(x) for x in re.findall(r"[-+]?\d+\.\d+(?:[eE][-+]?\d+)?", v.group(1))]
    if len(vals) != 4:
        raise ParamError(f"{s}: {len(vals)} local steps, not 4")
    # summary's steps are signed by the fine code's polarity (positive); bands.csv gives the sign
    return {int(m.group(1)): (vals[0], vals[1]), int(m.group(2)): (vals[2], vals[3])}, True


def band_table(dco_dir):
    """(f32, kf, nl) lists of 128, and the measured rows, from dco_tune's files."""
    loc = _read_csv(os.path.join(dco_dir, "locate.csv"), ["code", "f_fine32_hz"])
    bands = _read_csv(os.path.join(dco_dir, "bands.csv"), ["code", "f_fine0_hz", "f_fine63_hz"])
    ends, by_polarity = read_ends(dco_dir)
    meas = {}
    for r in bands:
        c = int(r["code"])
        kf = (r["f_fine63_hz"] - r["f_fine0_hz"]) / 63.0
        if kf == 0 or not (0 <= c < NB):
            raise ParamError(f"bands.csv: band {c} has no fine range")
        meas[c] = dict(f0=r["f_fine0_hz"], f63=r["f_fine63_hz"], kf=kf)
    sign = 1.0 if sum(m["kf"] for m in meas.values()) > 0 else -1.0
    nl_at = {}
    for c, (s0, s62) in ends.items():
        if c not in meas:
            raise ParamError(f"ends: band {c} is not among the measured bands")
        kf = meas[c]["kf"]
        if by_polarity:
            s0, s62 = sign * s0, sign * s62
        nl_at[c] = (s62 - s0) * 63.0 / (62.0 * kf)
    if len(nl_at) != 2:
        raise ParamError(f"ends: {len(nl_at)} bands, not 2")
    (ca, na), (cb, nb) = sorted(nl_at.items())
    f32, kf, nl = [None] * NB, [None] * NB, [None] * NB
    for c, m in meas.items():
        t = min(1.0, max(0.0, (c - ca) / (cb - ca))) if cb != ca else 0.0
        nl[c] = na + (nb - na) * t
        kf[c] = m["kf"]
        f32[c] = m["f0"] + m["kf"] * (32.0 - nl[c] * 32.0 * 31.0 / 126.0)
    known = {c: f32[c] for c in meas}
    for r in loc:
        c = int(r["code"])
        if c not in known:
            known[c] = r["f_fine32_hz"]
    ks = sorted(known)
    if ks[0] != 0 or ks[-1] != NB - 1:
        raise ParamError(f"the known bands {ks[0]}..{ks[-1]} do not reach 0 and {NB - 1}")
    y = {c: 1.0 / known[c] ** 2 for c in ks}
    mcodes = sorted(meas)
    for c in range(NB):
        if f32[c] is not None:
            continue
        lo = max(k for k in ks if k <= c)
        hi = min(k for k in ks if k >= c)
        yy = y[lo] if hi == lo else y[lo] + (y[hi] - y[lo]) * (c - lo) / (hi - lo)
        f32[c] = 1.0 / math.sqrt(yy)
        near = min(mcodes, key=lambda k: abs(k - c))
        kf[c] = kf[near] * (f32[c] / f32[near]) ** 3
        nl[c] = nl[near]
    # a band not below the one before (a bank that is not monotonic) is kept as measured: the
    # search must live with it, and the model's cold starts show whether it does
    return f32, kf, nl, meas


def temp_fit(points, t0):
    """tc1, tc2 of f(T)/f(t0) = 1 + tc1 (T-t0) + tc2 (T-t0)^2 through three (T, f) points; f(t0)
    from the quadratic through the points itself."""
    if len(points) != 3 or len({p[0] for p in points}) != 3:
        raise ParamError(f"the temperature fit needs three distinct temperatures: {points}")
    (x1, y1), (x2, y2), (x3, y3) = points
    # Lagrange quadratic y(T) = a + b (T - t0) + c (T - t0)^2
    def lag(t):
        return (y1 * (t - x2) * (t - x3) / ((x1 - x2) * (x1 - x3)) +
                y2 * (t - x1) * (t - x3) / ((x2 - x1) * (x2 - x3)) +
                y3 * (t - x1) * (t - x2) / ((x3 - x1) * (x3 - x2)))
    c2 = (y1 / ((x1 - x2) * (x1 - x3)) + y2 / ((x2 - x1) * (x2 - x3)) + y3 / ((x3 - x1) * (x3 - x2)))
    a = lag(t0)
    b = (lag(t0 + 1.0) - lag(t0 - 1.0)) / 2.0
    return b / a, c2 / a


def need(figs, name):
    if name not in figs:
        raise ParamError(f"the figure {name} is missing from this run")
    v = figs[name]
    if not math.isfinite(v):
        raise ParamError(f"the figure {name} is not a number")
    return v


def noise_levels(figs):
    """(params, source): the phase_noise part's levels when it ran, else the budget's limits."""
    if "pn_white_1mhz_dbc" in figs and "ref_jit_ps" in figs and "pd_jit_ps" in figs:
        return dict(dco_l1m_dbc=figs["pn_white_1mhz_dbc"],
                    dco_fl_corner_hz=max(0.0, figs.get("pn_fl_corner_hz", 0.0)),
                    ref_jit_ps=figs["ref_jit_ps"], pd_jit_ps=figs["pd_jit_ps"]), 1.0
    # reference floor -150 dBc/Hz (one side) over 0..f_ref/2: sigma_t = sqrt(2 L B) / (2 pi f_ref)
    ref = math.sqrt(2 * 10 ** (-15.0) * 62.5e6) / (2 * math.pi * 125e6) * 1e12
    return dict(dco_l1m_dbc=-108.0, dco_fl_corner_hz=0.0, ref_jit_ps=ref, pd_jit_ps=0.2), 0.0


def params_from(dco_dir, figs, temp_points, t_nom):
    """The parameter dict of pll_analog for one corner."""
    f32, kf, nl, meas = band_table(dco_dir)
    tc1, tc2 = temp_fit(temp_points, t_nom)
    d_cyc = need(figs, "div_restart_delay_cycles")
    p = dict(f_ref_hz=125e6, div_ratio=32, t_nom_c=t_nom, tc1_per_k=tc1, tc2_per_k2=tc2,
             div_restart_cycles=d_cyc,
             div_retime_cycles=need(figs, "div_restart_ext_ns") * 1e-9 * F_DIV - d_cyc,
             tap4_lead_cycles=need(figs, "tap4_lead_ps") * 1e-12 * F_DIV,
             pd_tie_ps=need(figs, "pd_tie_ps"), pd_delay_ps=need(figs, "pd_delay_ps"),
             pd_meta_ps=need(figs, "pd_resolves_ps"),
             coarse_delay_ps=need(figs, "bsw_delay_ps"))
    for fig, name in (("div_restart_delay_cycles_n0", "div_restart_cycles_n0"),
                      ("div_restart_delay_cycles_n7", "div_restart_cycles_n7"),
                      ("logic_fine_delay_ps", "fine_delay_ps"),
                      ("logic_div_rst_delay_ps", "div_rst_delay_ps")):
        if fig in figs:
            p[name] = need(figs, fig)
    nz, src = noise_levels(figs)
    p.update(nz)
    p["noise_src"] = src
    for c in range(NB):
        p[f"f32_{c}"] = f32[c]
        p[f"kf_{c}"] = kf[c]
        p[f"nl_{c}"] = nl[c]
    p["_meas"] = meas
    p["_nonmono"] = sum(1 for c in range(1, NB) if not f32[c] < f32[c - 1])
    return p


def write(path, p, header):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as fh:
        for line in header:
            fh.write(f"# {line}\n")
        for k, v in p.items():
            if k.startswith("_"):
                continue
            fh.write(f"{k} {v:.10g}\n")


def log_figures(path):
    """'name = number' lines of a bench's log (command.log of a signoff run folder)."""
    if not os.path.isfile(path):
        raise ParamError(f"{path} is missing")
    out = {}
    for m in re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", open(path).read(), re.M):
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError:
            pass
    return out


def temp_points_from(dir_):
    rows = _read_csv(os.path.join(dir_, "temp.csv"), ["temp_c", "f_hz"])
    return [(r["temp_c"], r["f_hz"]) for r in rows]


def main():
    args = sys.argv[1:]
    text = ""
    if "--run" in args:
        i = args.index("--run")
        text = args[i + 1]
        args = args[:i] + args[i + 2:]
    if len(args) < 2:
        sys.exit(__doc__)
    run, corner = args[0], args[1]
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    out = args[2] if len(args) > 2 else os.path.join(root, "model", "params", f"{corner}.txt")
    figs = log_figures(os.path.join(run, "command.log"))
    t_nom = {"typ": 27.0, "slow": 110.0, "fast": -40.0}[corner]
    p = params_from(os.path.join(run, "dco_tune"), figs, temp_points_from(os.path.join(run, "dco_temp")), t_nom)
    write(out, p, [f"pll_analog parameters, corner {corner}: GENERATED by model/fit_params.py from",
                   "a blocks run's folder (the run below); do not edit by hand"]
          + ([f"run: {text}"] if text else []))
    print(out)


if __name__ == "__main__":
    main()
