"""Part phase_noise of the `blocks` bench: the DCO's phase noise from its ISF and each device's
.noise, at this corner (after dco_tune, in the same run).

Circuit: spice/dco.spice (dco_core + coil + bias_mirror) with its tank loaded by the real dco_buf as
dco_tune loads it, in the band nearest 4.0 GHz at fine code 32 (the band of dco_tune's rule, from
its bands.csv in this run's $SIGNOFF_DIR/dco_tune).  The lowest and highest bands in use are not
simulated here: each costs another transient of this size, over the part's budget (see below);
the bands in use lie within 3 % of the frequency and 5 % of the amplitude of this one.

1. ISF (impulse sensitivity function; "Systematic Optimization of Phase Noise of Voltage-Controlled
   Oscillators for Millimeter-Wave Radar", section 2.4, after Hajimiri and Lee).  One transient,
   trap, at least STEPS steps a cycle (the tool notes ask 200 for jitter), a fixed length counted
   in cycles: after START the oscillator gets N_KICK kicks of charge at the p tank node, one every
   SPACE_P cycles, then N_KICK at the tail node, one every SPACE_T cycles.  Each kick is a
   triangle of current KICK_W wide, of charge Q_P (Q_T) times q_max, alternately positive and
   negative in the pattern + - - + (so that a kick's second-order response averages out over the
   fit and no charge builds up), at phases in bit-reversed order (kick_plan); the fit needs them
   within MAX_GAP of a cycle of each other (half a cycle at the tail).  The zero
   crossings of v(outp) - v(outn) (rising and falling, each the root of the cubic through the four
   samples around it, dco_tune's interpolation) are fitted by least squares with one smooth curve
   in the crossing count (a cubic: the slow drift of the bias filter's charge) plus a step at each
   kick; only crossings at least SETTLE_P (SETTLE_T) cycles after a kick enter the fit, when its
   amplitude disturbance has died away (kicks at 7.0 ns of a 14 ns run at typical: the p node's
   shift held within 0.5 fs of 237 fs from 2 cycles on; the tail's settled within 1 fs of 52 fs
   after 10 cycles).  A step d (s, the crossings later) is a phase shift dphi = -2 pi f d, and
   h = dphi / q (rad/C) at the kick's phase (its centre, against the last rising crossing).
   Gamma = h q_max, q_max = C_node A_p (C_node = 2 / ((2 pi f)^2 L_diff), the tank's capacitance a
   node; A_p the p node's peak swing).  h_p is fitted by a Fourier series to the 4th harmonic;
   h_t, whose node moves at 2 f0, by its even harmonics to the 6th; the n node follows by symmetry,
   h_n(phi) = h_p(phi + pi) (DR-14).
2. Noise at the cycle's bias points.  The last whole cycle of the same transient is frozen at
   N_PHASE phases: in one .noise deck a phase, the tank nodes p and n and the tail node are held
   by ideal sources at that phase's voltages, and the buffer's AC-coupled input gates (xbuf.ga,
   xbuf.gb) are set to their voltages through 1 kH inductors (their DC state, free at AC); every
   other node takes its .op.  The noise current into a held node is the current through its
   source (the node shorted, as a Norton source: the ISF's "current injected into the node").
   The output of each .noise is x = h_p i_p + h_n i_n + h_t i_t (noiseless controlled sources),
   so that ngspice's noise contribution of each device (print of the noise1 plot; every noise
   source of every device, thermal and flicker apart) is already weighted by the ISF at that
   phase, the correlation of one device's current between two held nodes kept (a pair device
   injects into p and takes out of the tail at once): Gamma_eff = Gamma alpha (cyclostationary).
   The white part is read at f0 and at 2 f0 (the tank node's noise matters near f0, the tail's near
   2 f0), the larger of the two for each device; the baseband part (flicker, and a filtered path's
   white noise, as the bias mirror's through its RC) at offsets of 10 kHz to 100 MHz.  No KLU.
3. L(f) = sum_d [ <S_x,d>_phi + ( <s_d(phi) sqrt(S_bb,d(phi, f))>_phi )^2 ] / (2 (2 pi f)^2)
   (Hajimiri's L = Gamma_rms^2 i_n^2/df / (2 q_max^2 w^2) with Gamma_eff, and for the flicker
   Gamma_dc: the mean of the ISF through the baseband noise; s_d = the sign of sum_k h_k t_dk,
   t_dk the sign of device d's channel current into held node k, +1 for a drain, -1 for a source
   on node k, and the tail's for the bias mirror, whose noise reaches the tank through the tail
   device).  The coil's series resistance is a device (the ideal network of spice/coil.spice): its
   white noise counts near f0 (4kTR/(w L)^2 = 4kT/R_p into the held node); at baseband the coil
   shorts its node to the supply and its 0.3 nV/rtHz moves the tank's common level by that much,
   which the charge ISF does not describe: it is left out of the baseband part.  The tail's Cfixed
   and the coarse bank's MIM capacitors have no noise; their switches and the fine units' line
   drivers are devices.
   "A High-Resolution Tail-Capacitor Based Tuning Scheme for LC-DCO", section II.B: the tail
   capacitance keeps the tail device's noise from the tank while the pair conducts, and the tail's
   ISF here measures that.

4. The noise budget (model/noise_budget.py) from this L(f) and this run's fine gain (dco_tune's
   fine_gain_khz): jitter_ps over 10 kHz .. 62.5 MHz and each source's share (jit_*_ps).

Figures: pn_1mhz_dbc (the band simulated: the band nearest 4.0 GHz), pn_src_GROUP_dbc for each
group of GROUPS at 1 MHz, pn_flicker_1mhz_dbc (the baseband part at 1 MHz), pn_white_1mhz_dbc and
pn_fl_corner_hz (the white part at 1 MHz, and the offset below which the baseband part is the
larger: the model's white and flicker FM), ref_jit_ps and pd_jit_ps (the budget's reference and
detector jitter a cycle, for the model), the budget's figures (noise_budget.figures), pn_isf_p_rms,
pn_isf_p_dc, pn_isf_t_rms, pn_isf_t_dc (Gamma, over q_max), pn_qmax_fc, pn_band, pn_f_ghz,
pn_kicks, pn_steps_min (fewest steps a cycle in the ISF run), pn_isf_fit_pct (rms residual of
the ISF fits over the rms of the ISF), pn_cpu_min (user + system of this part's ngspice runs).
Files in $SIGNOFF_DIR/phase_noise: pn_by_source.csv (offset, total and each group, dBc/Hz, 10 kHz
to 62.5 MHz; read by model/noise_budget.py and tb/plot_phase_noise.py), isf.csv (each kick),
frozen.csv (each phase: voltages, ISF, white density of each group).
Budget: about 6 CPU-minutes a corner (the transient about 5 of them, 75 000 steps; each frozen
phase's .noise about 2 CPU-seconds).
"""
import csv
import math
import os
import re
import sys

import numpy as np

import common
import dco_tune

sys.path.insert(0, os.path.join(common.ROOT, "model"))
import noise_budget  # noqa: E402

STEPS = 200            # steps a cycle at least (tool notes: 200 for jitter)
STEP_MARGIN = 1.015    # the step is set from the band's highest fine-end frequency, with margin
START = 18             # cycles from the .ic kick to the first kick (4.5 ns; its fit window from 14)
N_KICK = 20            # kicks at each node
SPACE_P, SETTLE_P = 8, 3      # cycles between p kicks; cycles after a kick before its fit window
SPACE_T, SETTLE_T = 9, 6      # the same at the tail, whose disturbance dies away more slowly
END = 4                # cycles after the last kick's settling, the last of them frozen for .noise
Q_P, Q_T = 0.01, 0.02  # kick charge over q_max: p shifts the phase about 6 mrad, the tail 2 mrad
KICK_W = 6e-12         # triangle base, 2.4 % of a cycle
SIGNS = (1, -1, -1, 1)  # kick signs by i mod 4: each tail phase (u, u + 1/2) and each half cycle
                       # of the p node gets both signs
MAX_GAP = 0.2          # largest gap between the kicks' phases (of a cycle; of half a cycle at the
                       # tail) that the Fourier fits accept
MAX_COND = 10.0        # largest condition number of a Fourier fit's basis at the kicks' phases
HARM_P = 4             # Fourier fit of h_p: dc and harmonics 1..4 (9 terms, 20 kicks)
HARM_T = (2, 4, 6)     # of h_t: dc and the even harmonics (7 terms)
POLY = 3               # the smooth part of the crossing fit
N_PHASE = 20           # frozen phases of the cycle
F_BB = "dec 5 10k 100meg"   # baseband offsets of the .noise (21 points)
F_LO_CSV, F_HI_CSV = 1e4, 62.5e6
NODES = ("p", "n", "t")
KT = 1.380649e-23
TAIL = "xdco.xcore.tail"

# source groups: first match of the device's instance path (lower case) wins
GROUPS = [("pair", r"^xdco\.xcore\.xm[12]\."),
          ("tail", r"^xdco\.xcore\.xmt\."),
          ("bias", r"^xdco\.xbias\."),
          ("coil", r"^xdco\.xcoil\."),
          ("fine", r"^xdco\.xcore\.(xmf|xmdn|xmdp)"),
          ("coarse", r"^xdco\.xcore\.(xms|xma|xmb|xmu[ab]|xca|xcb)\d"),
          ("cfix", r"^xdco\.xcore\.(xmc[pn]|xcf)\."),
          ("buf", r"^xbuf\."),
          ("other", r".")]


# ---------------------------------------------------------------- inputs from dco_tune
def band_choice(path):
    """(code, f_lo, f_hi, amp_diff) of the band nearest 4.0 GHz (dco_tune's rule: the band whose fine
    range has its midpoint nearest) among dco_tune's bands.csv rows, and the codes in use."""
    if not os.path.isfile(path):
        raise common.BenchError(f"{path} is missing: part dco_tune must run first in this run")
    rows = []
    with open(path, newline="") as fh:
        for r in csv.DictReader(fh):
            try:
                row = (int(r["code"]), float(r["f_fine0_hz"]), float(r["f_fine63_hz"]),
                       float(r["amp_fine0_vpk_diff"]))
            except (KeyError, TypeError, ValueError):
                raise common.BenchError(f"{path}: unreadable row {r}")
            if not all(np.isfinite(row[1:])) or min(row[1:3]) <= 0:
                raise common.BenchError(f"{path}: band {row[0]} has a frequency that is not a number")
            rows.append(row)
    if not rows:
        raise common.BenchError(f"{path}: no bands")
    inuse = [r[0] for r in rows if max(r[1:3]) >= dco_tune.F_LO and min(r[1:3]) <= dco_tune.F_HI]
    if not inuse:
        raise common.BenchError(f"{path}: no band reaches into 3.9-4.1 GHz")
    mid = min(rows, key=lambda r: abs(0.5 * (r[1] + r[2]) - dco_tune.F_MID))
    return (mid[0], min(mid[1:3]), max(mid[1:3]), mid[3]), inuse


# ---------------------------------------------------------------- the kicked transient
def vdc(i):
    """The i-th point of the base-2 van der Corput sequence (bit-reversed i): 0, 1/2, 1/4, 3/4, ..."""
    x, d = 0.0, 0.5
    while i:
        x += d * (i & 1)
        i >>= 1
        d /= 2
    return x


def kick_plan(t_cycle, q_max):
    """Kicks [(node, t_centre, q)] and the run's length, from an estimate t_cycle of the period.

    Kick i lands vdc(i) of a cycle (at the tail, whose ISF has half the period, vdc(i)/2) after a
    whole number of cycles.  The period is an
    estimate (dco_tune's band at fine 0 and 63, another step), so the true phases drift by a few
    thousandths of a cycle a kick; a bit-reversed order keeps them spread for any such drift (an
    additive golden-ratio sequence fell into 8 clusters at the fast corner, where its increment
    plus the drift came to 5/8 of a cycle, and the tail's dc and 8th harmonic became one)."""
    kicks, t = [], START * t_cycle
    for i in range(N_KICK):
        kicks.append(("p", t + vdc(i) * t_cycle, SIGNS[i % 4] * Q_P * q_max))
        t += SPACE_P * t_cycle
    for i in range(N_KICK):
        kicks.append(("t", t + 0.5 * vdc(i) * t_cycle, SIGNS[i % 4] * Q_T * q_max))
        t += SPACE_T * t_cycle
    tstop = t + (SETTLE_T + END) * t_cycle
    return kicks, tstop


def kick_pwl(kicks, node):
    """PWL of the kicks at one node: triangles of base KICK_W and area q."""
    pts = ["0 0"]
    for n, tc, q in kicks:
        if n != node:
            continue
        peak = 2 * q / KICK_W
        pts += [f"{tc - KICK_W / 2:.6e} 0", f"{tc:.6e} {peak:.6e}", f"{tc + KICK_W / 2:.6e} 0"]
    return " ".join(pts)


def isf_deck(c, band, fine, h, tstop, kicks):
    load, _ = dco_tune._load_lines(c)
    segs = [(0.0, band, fine)]
    return f"""* phase_noise isf: {len(kicks)} charge kicks, band {band} fine {fine}, step {h*1e12:.4f} ps
{common.includes(c, 'coil.spice', 'dco.spice')}
Vdd vdd_dco 0 {{vdd}}
Iref vdd_dco iref 50u
Xdco {dco_tune._ports()} dco
{load}{dco_tune._code_sources(segs, c['vdd'])}
* kicks: current into the p tank node and into the tail node
Ikp 0 outp PWL({kick_pwl(kicks, 'p')})
Ikt 0 {TAIL} PWL({kick_pwl(kicks, 't')})
.ic v(outp)={c['vdd'] + 0.05} v(outn)={c['vdd'] - 0.05}
.option method=trap
.save v(outp) v(outn) v({TAIL}) v(xbuf.ga) v(xbuf.gb)
.control
set num_threads=1
tran {h:.6e} {tstop:.6e} 0 {h:.6e}
wrdata isf.dat v(outp) v(outn) v({TAIL}) v(xbuf.ga) v(xbuf.gb)
.endc
.end
"""


def crossings(t, v):
    """Rising and falling zero crossings of v: (times, +1 rising / -1 falling), in time order, each
    the root of the cubic through the four samples around it (dco_tune's interpolation)."""
    tr = dco_tune._crossings(t, v)
    tf = dco_tune._crossings(t, -v)
    tt = np.concatenate([tr, tf])
    kind = np.concatenate([np.ones(len(tr)), -np.ones(len(tf))])
    o = np.argsort(tt)
    return tt[o], kind[o]


def kick_steps(tc, kind, kicks, period, settle, t_first):
    """Least-squares fit of the crossing times: a cubic in the half-cycle count, an offset of the
    falling crossings, and a step at each kick; crossings within settle[i] cycles after kick i (and
    before t_first - 4 cycles) are left out.  Returns the steps (s, positive: crossings later) and
    the rms residual of the fit (s)."""
    tc = np.asarray(tc, float)
    n = np.arange(len(tc), dtype=float)            # half-cycle count
    use = tc >= t_first - 4 * period
    tk = np.array([k[1] for k in kicks])
    for i, t0 in enumerate(tk):
        use &= ~((tc > t0 - 0.25 * period) & (tc < t0 + settle[i] * period))
    if np.count_nonzero(use) < len(kicks) + POLY + 2 + 2 * len(kicks):
        raise common.BenchError("ISF fit: too few settled crossings between the kicks")
    x = (n - n.mean()) / max(1.0, n.std())
    cols = [x ** p for p in range(POLY + 1)] + [(kind < 0).astype(float)]
    cols += [(tc > t0).astype(float) for t0 in tk]
    A = np.stack(cols, 1)[use]
    y = tc[use]
    sol, *_ = np.linalg.lstsq(A, y - y.mean(), rcond=None)
    res = (y - y.mean()) - A @ sol
    # every kick needs settled crossings on both sides of its step
    for i, t0 in enumerate(tk):
        after = (tc[use] > t0) & (tc[use] < (tk[i + 1] if i + 1 < len(tk) else np.inf))
        if np.count_nonzero(after) < 2:
            raise common.BenchError(f"ISF fit: kick {i} has fewer than 2 settled crossings after it")
    return sol[POLY + 2:], float(np.sqrt(np.mean(res ** 2)))


def kick_phase(t_kick, tc, kind):
    """Phase (rad, 0..2 pi) of the differential voltage at t_kick: from the last rising crossing
    before it to the next rising crossing."""
    tr = tc[kind > 0]
    i = np.searchsorted(tr, t_kick) - 1
    if i < 0 or i + 1 >= len(tr):
        raise common.BenchError("ISF: a kick outside the run's rising crossings")
    return 2 * math.pi * ((t_kick - tr[i]) / (tr[i + 1] - tr[i]))


def phase_gap(phi, period=2 * math.pi):
    """Largest gap between the phases phi (radians, taken modulo period), as a fraction of period."""
    x = np.sort(np.mod(np.asarray(phi, float), period)) / period
    if len(x) < 2:
        return 1.0
    return float(max(np.max(np.diff(x)), 1.0 - x[-1] + x[0]))


def fourier_fit(phi, y, harm):
    """Least-squares Fourier series through (phi, y): returns a function of phase and the rms
    residual."""
    harm = list(harm)

    def basis(p):
        p = np.atleast_1d(np.asarray(p, float))
        cols = [np.ones_like(p)]
        for m in harm:
            cols += [np.cos(m * p), np.sin(m * p)]
        return np.stack(cols, 1)
    phi, y = np.asarray(phi, float), np.asarray(y, float)
    if len(phi) < 2 * len(harm) + 2:
        raise common.BenchError(f"Fourier fit: {len(phi)} points for {2 * len(harm) + 1} terms")
    cond = np.linalg.cond(basis(phi))
    if not cond <= MAX_COND:
        raise common.BenchError(f"Fourier fit: the phases leave the fit ill-conditioned (condition "
                                f"number {cond:.3g}, at most {MAX_COND}): the kicks are clustered")
    coef, *_ = np.linalg.lstsq(basis(phi), y, rcond=None)
    res = y - basis(phi) @ coef
    return (lambda p: basis(p) @ coef), float(np.sqrt(np.mean(res ** 2))), coef


def isf_from_run(t, vd, kicks, f_est):
    """ISF samples of each kick: list of (node, phase, q, dphi, h) and the crossing fit residual."""
    tc, kind = crossings(t, vd)
    period = 1.0 / f_est
    settle = [SETTLE_P if k[0] == "p" else SETTLE_T for k in kicks]
    steps, rms = kick_steps(tc, kind, kicks, period, settle, kicks[0][1])
    tr = tc[kind > 0]
    f = (len(tr) - 1) / (tr[-1] - tr[0])
    out = []
    for (node, tk, q), d in zip(kicks, steps):
        dphi = -2 * math.pi * f * d
        out.append((node, kick_phase(tk, tc, kind), q, dphi, dphi / q))
    return out, rms, f, tc, kind


# ---------------------------------------------------------------- frozen phases and .noise
def noise_deck(c, band, fine, vals, hp, hn, ht, f0):
    """One .noise deck: the DCO held at one phase's voltages, output x = hp i_p + hn i_n + ht i_t."""
    load, _ = dco_tune._load_lines(c)
    segs = [(0.0, band, fine)]
    return f"""* phase_noise frozen phase: p {vals['p']:.5f} n {vals['n']:.5f} tail {vals['t']:.5f} V
{common.includes(c, 'coil.spice', 'dco.spice')}
Vdd vdd_dco 0 {{vdd}}
Iref vdd_dco iref 50u
Xdco {dco_tune._ports()} dco
{load}{dco_tune._code_sources(segs, c['vdd'])}
* the tank and tail nodes held: the current through each source is the noise into its node
Vhp outp 0 dc {vals['p']:.6f}
Vhn outn 0 dc {vals['n']:.6f}
Vht {TAIL} 0 dc {vals['t']:.6f}
* the buffer's AC-coupled input gates at this phase's voltage (DC only: 1 kH is open at AC)
Vga fga 0 dc {vals['ga']:.6f}
Lga fga xbuf.ga 1k
Vgb fgb 0 dc {vals['gb']:.6f}
Lgb fgb xbuf.gb 1k
* x = hp i_p + hn i_n + ht i_t (rad/s per A: noiseless controlled sources)
Hxp x1 0 Vhp {hp:.6e}
Hxn x2 x1 Vhn {hn:.6e}
Hxt x x2 Vht {ht:.6e}
* the input source .noise needs (it reaches nothing)
Vin nin 0 dc 0 ac 1
Rin nin 0 1k
.control
set num_threads=1
set filetype=ascii
noise v(x) Vin lin 2 {f0:.6e} {2 * f0:.6e} 1
setplot noise1
write white.raw
noise v(x) Vin {F_BB} 1
setplot noise3
write bb.raw
.endc
.end
"""


def read_raw(path):
    """An ngspice ASCII raw file: (names, values[points, vars]); names as written, duplicates kept."""
    if not os.path.isfile(path):
        raise common.BenchError(f"{path} is missing")
    text = open(path).read()
    m = re.search(r"No\. Variables:\s*(\d+)\s*\nNo\. Points:\s*(\d+)", text)
    if not m or "Variables:" not in text or "Values:" not in text:
        raise common.BenchError(f"{path}: not an ngspice ASCII raw file")
    nv, npt = int(m.group(1)), int(m.group(2))
    vpart = text.split("Variables:\n", 1)[1].split("Values:", 1)
    names = []
    for line in vpart[0].strip("\n").splitlines():
        f = line.strip("\n").split("\t")          # index, name (may hold spaces), type
        f = [x for x in f if x != ""]
        if len(f) < 3 or not f[0].strip().isdigit():
            raise common.BenchError(f"{path}: unreadable variable line {line!r}")
        names.append(f[1])
    if len(names) != nv:
        raise common.BenchError(f"{path}: {len(names)} variables listed, {nv} declared")
    nums = []
    for tok in vpart[1].split():
        if "," in tok:                                   # complex: real,imag (noise is real)
            tok = tok.split(",")[0]
        try:
            nums.append(float(tok))
        except ValueError:
            raise common.BenchError(f"{path}: unreadable value {tok!r}")
    # each point: its index, then nv values
    if len(nums) != npt * (nv + 1):
        raise common.BenchError(f"{path}: {len(nums)} numbers for {npt} points of {nv} variables")
    vals = np.array(nums).reshape(npt, nv + 1)[:, 1:]
    if not np.all(np.isfinite(vals)):
        raise common.BenchError(f"{path}: values that are not numbers")
    return names, vals


def split_sources(names, vals):
    """Per device: (white power, flicker power) at each point, from onoise_* amplitude densities.
    A device's total is onoise_DEV; its sources onoise_DEV_SRC (flicker: a SRC with 'flicker',
    '1overf' or '1/f' in it).
    Returns {device: (white[npt], flicker[npt])}, frequencies, and the total output density."""
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise common.BenchError("noise output without frequency or onoise_spectrum")
    freq = vals[:, names.index("frequency")]
    total = vals[:, names.index("onoise_spectrum")] ** 2
    on = [n for n in names if n.startswith("onoise_") and n != "onoise_spectrum"]
    devs = sorted({n for n in on if any(o.startswith(n + "_") for o in on)}, key=len, reverse=True)
    out = {}
    for i, n in enumerate(names):
        if not n.startswith("onoise_") or n == "onoise_spectrum" or n in devs:
            continue
        dev = next((d for d in devs if n.startswith(d + "_")), None)
        if dev is None:
            out.setdefault(n, [np.zeros(len(freq)), np.zeros(len(freq))])[0] += vals[:, i] ** 2
            continue
        src = n[len(dev) + 1:]
        k = 1 if ("flicker" in src or "1overf" in src or "1/f" in src) else 0
        out.setdefault(dev, [np.zeros(len(freq)), np.zeros(len(freq))])[k] += vals[:, i] ** 2
    s = sum(w + fl for w, fl in out.values())
    if not np.allclose(s, total, rtol=1e-3, atol=1e-40):
        raise common.BenchError("noise sources do not add up to onoise_spectrum")
    return {inst_path(d): v for d, v in out.items()}, freq, total


def inst_path(name):
    """Instance path of a noise source name (lower case, ngspice's element letter dropped):
    onoise_n.xdco.xcore.xm1.nsg13_lv_nmos -> xdco.xcore.xm1.nsg13_lv_nmos (the kit's device inside
    the cell xm1); onoise_r.xdco.xcoil.r1 -> xdco.xcoil.r1."""
    n = name[len("onoise_"):].lower()
    return n[2:] if re.match(r"^[a-z]\.", n) else n


def group_of(path):
    for g, rx in GROUPS:
        if re.search(rx, path):
            return g
    return "other"


def device_signs(netlist_text):
    """{instance path: {node: sign}} of the DCO's devices with a drain or source on a held node:
    the channel's noise current leaves one of its nodes and enters the other, so drain and source
    take opposite signs (+1 drain, -1 source; only the signs relative to each other matter)."""
    m = re.search(r"^\.subckt\s+dco_core\s(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not m:
        raise common.BenchError("dco_core is not in this run's netlist")
    body = re.sub(r"\n\+", " ", m.group(1))
    held = {"outp": "p", "outn": "n", "tail": "t"}
    out = {}
    for line in body.split("\n")[1:]:
        f = line.split()
        if len(f) >= 6 and f[0].upper().startswith("XM") and re.match(r"sg13_lv_[np]mos", f[5]):
            d, s = f[1], f[3]
            sg = {}
            if d in held:
                sg[held[d]] = sg.get(held[d], 0) + 1
            if s in held:
                sg[held[s]] = sg.get(held[s], 0) - 1
            sg = {k: v for k, v in sg.items() if v}
            if sg:
                out["xdco.xcore." + f[0].lower()] = sg
    for k in ("xdco.xcore.xm1", "xdco.xcore.xm2", "xdco.xcore.xmt"):
        if k not in out:
            raise common.BenchError(f"dco_core: {k} is not on the tank or tail nodes")
    return out


def sign_at(path, signs, h):
    """s_d at one phase: the sign of sum_k h_k t_dk (bias mirror: the tail's; others not on a held
    node: +1, their baseband part being taken as it comes)."""
    key = next((k for k in signs if path.startswith(k + ".")), None)
    if key is not None:
        v = sum(h[k] * t for k, t in signs[key].items())
    elif path.startswith("xdco.xbias."):
        v = h["t"]
    else:
        return 1.0
    return 1.0 if v >= 0 else -1.0


def phase_noise_curve(frz, signs, f_bb, f_out, exclude_bb=("coil",)):
    """L(f) of each group (dBc/Hz is 10 log10 of it) at offsets f_out, from the frozen phases.

    frz: list, one a phase, of dict(h={p,n,t}, white={dev: power (rad/s)^2/Hz... i.e. S_x at f0
    and 2 f0, the larger}, bb={dev: S_x,bb at f_bb}).  Returns {group: array}, and the white and
    baseband parts of the total."""
    f_out = np.asarray(f_out, float)
    devs = sorted(set().union(*[set(p["white"]) | set(p["bb"]) for p in frz]))
    w = 2 * math.pi * f_out
    out, white_tot, bb_tot = {}, np.zeros(len(f_out)), np.zeros(len(f_out))
    lf = np.log(f_bb)
    for d in devs:
        g = group_of(d)
        sw = np.mean([p["white"].get(d, 0.0) for p in frz])
        amp = np.zeros(len(f_bb))
        if g not in exclude_bb:
            for p in frz:
                s = p["bb"].get(d)
                if s is not None:
                    amp += sign_at(d, signs, p["h"]) * np.sqrt(s)
            amp /= len(frz)
        sb = amp ** 2
        # baseband power at f_out: log-log between the .noise points (a floor of 1e-60)
        sbo = np.exp(np.interp(np.log(f_out), lf, np.log(np.maximum(sb, 1e-60)),
                               left=np.nan, right=np.nan))
        lo, hi = f_out < f_bb[0], f_out > f_bb[-1]
        if np.any(lo) or np.any(hi):
            raise common.BenchError("phase noise asked outside the .noise offsets")
        lw = sw / (2 * w ** 2)
        lb = sbo / (2 * w ** 2)
        out[g] = out.get(g, 0.0) + lw + lb
        white_tot += lw
        bb_tot += lb
    return out, white_tot, bb_tot


def lf_formula(gamma_rms, in2, qmax, f):
    """Hajimiri's white-noise phase noise (linear, per Hz) of one source: Gamma_rms^2 in^2/df /
    (2 q_max^2 (2 pi f)^2)."""
    return gamma_rms ** 2 * in2 / (2 * qmax ** 2 * (2 * math.pi * f) ** 2)


def frozen_states(t, data, tc, kind, n_phase=N_PHASE):
    """Voltages of each node at n_phase phases of the last whole cycle (from its rising crossing)."""
    tr = tc[kind > 0]
    if len(tr) < 2:
        raise common.BenchError("frozen states: fewer than two rising crossings")
    t0, t1 = tr[-2], tr[-1]
    out = []
    for j in range(n_phase):
        tj = t0 + (t1 - t0) * j / n_phase
        out.append({k: float(np.interp(tj, t, v)) for k, v in data.items()} |
                   {"phi": 2 * math.pi * j / n_phase})
    return out


def _cpu():
    x = os.times()
    return x.children_user + x.children_system


def run(c):
    wd = common.workdir(c, "phase_noise")
    cpu0 = _cpu()
    (band, f_lo, f_hi, amp), inuse = band_choice(os.path.join(c["dir"], "dco_tune", "bands.csv"))
    fine = 32
    L = dco_tune._coil_l(c)
    h = 1.0 / (STEPS * STEP_MARGIN * f_hi)
    # fine 32 near the middle of the band's fine range, raised by the trapezoidal rule's smaller
    # lowering at this part's step than at dco_tune's ((w H)^2 / 12)
    f_est = 0.5 * (f_lo + f_hi)
    f_est *= 1 + ((2 * math.pi * f_est * dco_tune.H) ** 2 - (2 * math.pi * f_est * h) ** 2) / 12
    c_node = 2.0 / ((2 * math.pi * f_est) ** 2 * L)
    qmax_est = c_node * amp / 2
    kicks, tstop = kick_plan(1.0 / f_est, qmax_est)

    # 1. the kicked transient
    common.ngspice(isf_deck(c, band, fine, h, tstop, kicks), wd, "isf.sp")
    raw = np.loadtxt(os.path.join(wd, "isf.dat"))
    t = raw[:, 0]
    vp, vn, vt, vga, vgb = raw[:, 1], raw[:, 3], raw[:, 5], raw[:, 7], raw[:, 9]
    vd = vp - vn
    samples, fit_rms, f, tc, kind = isf_from_run(t, vd, kicks, f_est)
    tr = tc[kind > 0]
    # steps a cycle: samples between consecutive rising crossings, the fewest
    idx = np.searchsorted(t, tr)
    steps_min = float(np.min(np.diff(idx)))
    if steps_min < STEPS:
        raise common.BenchError(f"ISF run: {steps_min:.0f} steps in a cycle, fewer than {STEPS}")
    last = t >= tr[-2]
    a_p = 0.5 * (vp[last].max() - vp[last].min())
    c_node = 2.0 / ((2 * math.pi * f) ** 2 * L)
    qmax = c_node * a_p
    sp = [s for s in samples if s[0] == "p"]
    st = [s for s in samples if s[0] == "t"]
    gap_p = phase_gap([s[1] for s in sp])
    gap_t = phase_gap([s[1] for s in st], math.pi)
    if max(gap_p, gap_t) > MAX_GAP:
        raise common.BenchError(f"ISF: the kicks' phases leave a gap of {gap_p:.2f} of a cycle at p, "
                                f"{gap_t:.2f} of half a cycle at the tail (at most {MAX_GAP})")
    hp_fn, rp, _ = fourier_fit([s[1] for s in sp], [s[4] for s in sp], range(1, HARM_P + 1))
    ht_fn, rt, _ = fourier_fit([s[1] for s in st], [s[4] for s in st], HARM_T)
    grid = np.linspace(0, 2 * math.pi, 720, endpoint=False)
    gp, gt = hp_fn(grid) * qmax, ht_fn(grid) * qmax
    fit_pct = 100 * max(rp / np.sqrt(np.mean((hp_fn(grid)) ** 2)),
                        rt / np.sqrt(np.mean((ht_fn(grid)) ** 2)))
    with open(os.path.join(wd, "isf.csv"), "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["node", "phase_rad", "q_c", "dphi_rad", "h_rad_per_c", "gamma"])
        for s in samples:
            w.writerow([s[0], "%.6f" % s[1], "%.6e" % s[2], "%.6e" % s[3], "%.6e" % s[4],
                        "%.6f" % (s[4] * qmax)])

    # 2. frozen phases of the last cycle, one .noise deck each
    frz = frozen_states(t, {"p": vp, "n": vn, "t": vt, "ga": vga, "gb": vgb}, tc, kind)
    for p in frz:
        p["h"] = {"p": float(hp_fn(p["phi"])[0]), "n": float(hp_fn(p["phi"] + math.pi)[0]),
                  "t": float(ht_fn(p["phi"])[0])}

    def one(j):
        p = frz[j]
        sub = os.path.join(wd, f"ph{j:02d}")
        os.makedirs(sub, exist_ok=True)
        os.symlink(os.path.join(wd, ".spiceinit"), os.path.join(sub, ".spiceinit"))
        common.ngspice(noise_deck(c, band, fine, p, p["h"]["p"], p["h"]["n"], p["h"]["t"], f),
                       sub, "noise.sp")
        wn, wv = read_raw(os.path.join(sub, "white.raw"))
        bn, bv = read_raw(os.path.join(sub, "bb.raw"))
        white, fw, _ = split_sources(wn, wv)
        bb, fb, _ = split_sources(bn, bv)
        if not (abs(fw[0] - f) < 1e-6 * f and abs(fw[1] - 2 * f) < 1e-6 * f):
            raise common.BenchError(f"phase {j}: white noise not at f0 and 2 f0: {fw}")
        # white: each device's white power at f0 and 2 f0, the larger; baseband: its flicker, and its
        # white power beyond what it has at f0 (a filtered path: the bias mirror through its RC)
        p_white = {d: float(np.max(v[0])) for d, v in white.items()}
        p_bb = {}
        for d, (bw, bf) in bb.items():
            p_bb[d] = bf + np.maximum(0.0, bw - white.get(d, (np.zeros(2),))[0][0])
        for fn in ("white.raw", "bb.raw"):
            os.remove(os.path.join(sub, fn))
        return p_white, p_bb, fb
    res = common.parallel(one, list(range(len(frz))))
    f_bb = res[0][2]
    for p, (pw, pb, fb) in zip(frz, res):
        if not np.allclose(fb, f_bb):
            raise common.BenchError("frozen phases: baseband offsets differ between decks")
        p["white"], p["bb"] = pw, pb
    signs = device_signs(open(c["netlist"]).read())

    # 3. L(f) by group, 10 kHz to 62.5 MHz
    f_out = np.unique(np.concatenate([np.logspace(4, math.log10(F_HI_CSV), 57), [1e6]]))
    groups, lw, lb = phase_noise_curve(frz, signs, f_bb, f_out)
    total = sum(groups.values())
    i1 = int(np.argmin(np.abs(f_out - 1e6)))
    names = [g for g, _ in GROUPS if g in groups]
    with open(os.path.join(wd, "pn_by_source.csv"), "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["offset_hz", "total_dbc"] + [f"{g}_dbc" for g in names] + ["white_dbc", "baseband_dbc"])
        for i, fo in enumerate(f_out):
            w.writerow(["%.6g" % fo, "%.3f" % (10 * math.log10(total[i]))] +
                       ["%.3f" % (10 * math.log10(max(groups[g][i], 1e-30))) for g in names] +
                       ["%.3f" % (10 * math.log10(lw[i])), "%.3f" % (10 * math.log10(max(lb[i], 1e-30)))])
    with open(os.path.join(wd, "frozen.csv"), "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["phase_rad", "v_p", "v_n", "v_t", "v_ga", "v_gb", "gamma_p", "gamma_n", "gamma_t"] +
                   [f"white_{g}" for g in names])
        for p in frz:
            wg = {g: 0.0 for g in names}
            for d, v in p["white"].items():
                wg[group_of(d)] = wg.get(group_of(d), 0.0) + v
            w.writerow(["%.4f" % p["phi"]] + ["%.5f" % p[k] for k in ("p", "n", "t", "ga", "gb")] +
                       ["%.4f" % (p["h"][k] * qmax) for k in NODES] + ["%.4e" % wg[g] for g in names])
    figs = {"pn_1mhz_dbc": 10 * math.log10(total[i1])}
    for g in names:
        figs[f"pn_src_{g}_dbc"] = 10 * math.log10(max(groups[g][i1], 1e-30))
    figs.update({
        "pn_flicker_1mhz_dbc": 10 * math.log10(max(lb[i1], 1e-30)),
        "pn_isf_p_rms": float(np.sqrt(np.mean(gp ** 2))),
        "pn_isf_p_dc": float(np.mean(gp)),
        "pn_isf_t_rms": float(np.sqrt(np.mean(gt ** 2))),
        "pn_isf_t_dc": float(np.mean(gt)),
        "pn_isf_fit_pct": fit_pct,
        "pn_isf_gap": max(gap_p, gap_t),
        "pn_cross_fit_fs": fit_rms * 1e15,
        "pn_qmax_fc": qmax * 1e15,
        "pn_band": float(band),
        "pn_f_ghz": f / 1e9,
        "pn_kicks": float(len(kicks)),
        "pn_steps_min": steps_min,
        "pn_cpu_min": (_cpu() - cpu0) / 60.0,
    })
    # the DCO's noise in the model's terms: white FM at 1 MHz, and the offset where the baseband
    # part meets the white part (the 1/f^3 corner; 0 when it lies below 10 kHz)
    figs["pn_white_1mhz_dbc"] = 10 * math.log10(lw[i1])
    cross = np.nonzero(lb >= lw)[0]
    figs["pn_fl_corner_hz"] = float(f_out[cross[-1]]) if len(cross) else 0.0

    # 4. the noise budget (model/noise_budget.py) from this run's L(f) and fine gain
    if "fine_gain_khz" not in c.get("prior", {}):
        raise common.BenchError("noise budget: no fine_gain_khz: part dco_tune must run first")
    kf = abs(c["prior"]["fine_gain_khz"]) * 1e3
    res = noise_budget.from_run(os.path.join(wd, "pn_by_source.csv"), kf, c["vdd"], c["temp"])
    figs.update(noise_budget.figures(res))
    figs["ref_jit_ps"] = noise_budget.ref_jitter() * 1e12
    figs["pd_jit_ps"] = res["sigma_pd"] * 1e12
    noise_budget.write_terms(res, os.path.join(wd, "budget.csv"))
    figs["pn_cpu_min"] = (_cpu() - cpu0) / 60.0
    os.remove(os.path.join(wd, "isf.dat"))           # waveforms are not kept
    with open(os.path.join(wd, "summary.txt"), "w") as fh:
        fh.write(f"corner {c['name']} band {band} fine {fine} (bands in use {inuse[0]}..{inuse[-1]}; "
                 f"only this band simulated) f {f/1e9:.5f} GHz step {h*1e12:.4f} ps\n")
        for k, v in figs.items():
            fh.write(f"{k} = {v:.6g}\n")
    return figs
