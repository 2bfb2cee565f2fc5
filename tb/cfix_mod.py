"""Fixed capacitance's bias modulation: FM of the DCO by the noise on the MOS gate nodes.

dco_core's fixed capacitance is cap_cmim (CSP, CSN) in series with an NMOS (MCP, MCN) whose gate
nodes cfp, cfn are biased from cfb through RBP, RBN.  The MOS's capacitance moves with its gate's
mean voltage, so a slow voltage v on cfp moves the DCO by K_p v (K_p, Hz/V, about -53 MHz/V at
typ before the decoupling of cfb).  A noise v_n(fm) on the node at the offset fm is then FM:
  S_df(fm) = |K_p v_p + K_n v_n|^2 (Hz^2/Hz, the two nodes' correlation kept: cfb's noise reaches
  both), L(fm) = S_df / (2 fm^2), for one source (K v_n / fm)^2 / 2.
The frozen-phase .noise of tb/phase_noise.py holds the tank nodes and sees cfp's noise only as a
current through the series cap at the noise frequency, so this term is its own group there.

K_p, K_n: three short transients, each node's RB fed from cfb - DELTA or cfb + DELTA (a source in
series on a copy of this run's netlist), at (p, n) = (+, +), (-, -) and (+, -), the frequency from
the rising zero crossings over T_MEAS: K_p + K_n = (f++ - f--) / (2 DELTA), K_p - K_n =
(f+- - (f++ + f--) / 2) / DELTA (four runs, each node alone at -DELTA and +DELTA, read K within
0.02 %: doc/cpu_budget.md).
v_n: one .noise at the DC operating point of the same netlist, output x = K_p v(cfp) + K_n v(cfn)
(noiseless controlled sources), so each device's part of S_df comes out with the correlation
kept.  At DC, not at the frozen phases: at fm the coil holds the tank nodes at the supply, and the
nodes' noise is set by the bias network (RB against the 4.6 pF on the node, the divider against
cfb's decoupling), linear resistors whose state the swing does not change (no DC current in RB);
the MOS's capacitance at DC differs from its mean over the cycle, which moves only RB's pole,
far above fm.  Only the fixed capacitance's own devices count in the group (the rest reach cfp
through the coil and the series cap, and their noise is in the frozen-phase groups); their part
is printed apart.  The supply: v(x) per volt of vdd_dco (an .ac of the same deck) at 1 MHz.
"""
import math
import os
import re

import numpy as np

import common

DELTA = 5e-3            # offset of one node's bias, V
# frequency window of the K transients, from the .ic kick: after the gates' own start-up tail
# (tau 17 to 28 ns); at 6-12 ns K_p and K_n read -60.6 and -51.6 MHz/V at typ, at 30-40 ns -57.0
# and -53.9 (their sum within 1 %).  The tail is still there at 35 ns: K_p at typ (the core of
# 3106e8c) read -54.66 MHz/V over 30-40 ns, -54.66 over 32-38, -55.50 over 20-30, -53.55 over
# 60-70 (tau about 23 ns, -53.1 at its end), so a window centred on 35 ns reads the 30-40 ns
# figure; 33-37 ns (16 cycles) ends the runs 3 ns sooner
T_MEAS = (33e-9, 37e-9)
H = 4.5e-12             # their fixed trap step (dco_tune's H_SWEEP: 55 steps a cycle at 4 GHz)
NODE = {"p": ("XRBP", "cfp"), "n": ("XRBN", "cfn")}
CORE = "xdco.xcore"
# the fixed capacitance's bias devices and their share names
SHARE = [("rb", r"^xdco\.xcore\.xrb[pn](__\d+)?\."), ("div", r"^xdco\.xcore\.xrd[12](__\d+)?\."),
         ("mcb", r"^xdco\.xcore\.xmcb(__\d+)?\."), ("mos", r"^xdco\.xcore\.xmc[pn](__\d+)?\."),
         ("cap", r"^xdco\.xcore\.xcs[pn](__\d+)?\.")]


def offset_netlist(text, node, delta):
    """The netlist text with node ('p' or 'n')'s bias resistor fed from cfb + delta: its cfb
    terminal moved to a new node, a source of delta from cfb to it.  The resistor must appear once
    in dco_core, its second terminal cfb."""
    inst, _ = NODE[node]
    rx = re.compile(rf"^({inst}\s+\S+\s+)cfb(\s.*)$", re.M | re.I)
    new = f"cfb_off{node}"
    return common.sub_one_line(text, "dco_core", rx,
                               lambda mm: f"{mm.group(1)}{new}{mm.group(2)}\nVoff{node} {new} cfb dc {delta:.6e}",
                               f"'{inst} with its second terminal on cfb' (cfix_mod)")


def k_of(f_minus, f_plus, delta=DELTA):
    """Hz/V from the frequencies at -delta and +delta."""
    return (f_plus - f_minus) / (2 * delta)


def k_three(f_pp, f_mm, f_pm, delta=DELTA):
    """(K_p, K_n), Hz/V, from the frequencies at (p, n) offsets (+delta, +delta), (-delta, -delta)
    and (+delta, -delta): K_p + K_n = (f_pp - f_mm) / (2 delta), K_p - K_n = (f_pm - (f_pp +
    f_mm) / 2) / delta."""
    ksum = k_of(f_mm, f_pp, delta)
    kdiff = (f_pm - 0.5 * (f_pp + f_mm)) / delta
    return 0.5 * (ksum + kdiff), 0.5 * (ksum - kdiff)


def fm_l(s_df, fm):
    """L(fm) (linear, per Hz) of an FM noise of S_df (Hz^2/Hz): S_df / (2 fm^2)."""
    return np.asarray(s_df, float) / (2 * np.asarray(fm, float) ** 2)


def share_of(path):
    for g, rx in SHARE:
        if re.search(rx, path):
            return g
    return None


def _k_runs(c, wd, band, fine):
    """{node: K} from three transients of band at fine, both nodes offset in each: (+DELTA,
    +DELTA), (-DELTA, -DELTA) and (+DELTA, -DELTA) at (p, n).  The first two give K_p + K_n, the
    third with their mean K_p - K_n; every term of second order cancels but the nodes' cross term
    c (d2f/dv_p dv_n), which moves K_p by -c DELTA and K_n by +c DELTA (c about 3 K_p K_n / f:
    0.02 % of K)."""
    import dco_tune
    import phase_noise
    text = open(c["netlist"]).read()
    tasks = [(1, 1), (-1, -1), (1, -1)]

    def one(task):
        sp, sn = task
        tag = "k" + "".join("m" if s < 0 else "p" for s in task)
        net = os.path.join(wd, f"{tag}_netlist.spice")
        with open(net, "w") as fh:
            fh.write(offset_netlist(offset_netlist(text, "p", sp * DELTA), "n", sn * DELTA))
        c2 = dict(c, netlist=net)
        data = f"{tag}.dat"
        common.ngspice(phase_noise.isf_deck(c2, band, fine, H, T_MEAS[1] + 4 * H, [], data), wd, f"{tag}.sp")
        raw = np.loadtxt(os.path.join(wd, data))
        os.remove(os.path.join(wd, data))
        os.remove(net)
        raw = raw[np.concatenate(([True], np.diff(raw[:, 0]) > 0))]
        t, vd = raw[:, 0], raw[:, 1] - raw[:, 3]
        tr = dco_tune._crossings(t, vd)
        tr = tr[(tr >= T_MEAS[0]) & (tr <= T_MEAS[1])]
        if len(tr) < 10:
            raise common.BenchError(f"cfix_mod {tag}: {len(tr)} crossings in the window: no oscillation")
        return dco_tune._unwarp((len(tr) - 1) / (tr[-1] - tr[0]), H)
    f = common.parallel(one, tasks)
    fr = dict(zip(tasks, f))
    kp, kn = k_three(fr[(1, 1)], fr[(-1, -1)], fr[(1, -1)])
    return {"p": kp, "n": kn}, fr


def noise_deck(c, band, fine, kp, kn, f_bb):
    import dco_tune
    load, _ = dco_tune._load_lines(c)
    return f"""* cfix_mod: noise of K_p v(cfp) + K_n v(cfn) at the DC point, band {band} fine {fine}
{common.includes(c, 'coil.spice', 'dco.spice')}
Vdd vdd_dco 0 dc {{vdd}} ac 1
Iref vdd_dco iref {common.IREF}
Xdco {dco_tune._ports()} dco
{load}{dco_tune._code_sources([(0.0, band, fine)], c['vdd'])}
* x = K_p v(cfp) + K_n v(cfn), Hz (noiseless controlled sources)
Exp x1 0 {CORE}.cfp 0 {kp:.6e}
Exn x x1 {CORE}.cfn 0 {kn:.6e}
Vin nin 0 dc 0 ac 1
Rin nin 0 1k
.control
set num_threads=1
set filetype=ascii
noise v(x) Vin {f_bb} 1
setplot noise1
write cfmod_noise.raw
ac lin 1 1e6 1e6
let kvdd = mag(v(x))
print kvdd
.endc
.end
"""


def run_group(c, wd, band, fine, f_bb, f_out):
    """The group cfix_mod of band at fine: returns (white L[f_out], flicker L[f_out], figures).
    white and flicker: the fixed capacitance's devices' FM noise, each part by itself (the
    white part 1/f^2, the flicker part 1/f^3)."""
    import phase_noise
    wd = os.path.join(wd, "cfix_mod")
    os.makedirs(wd, exist_ok=True)
    if not os.path.exists(os.path.join(wd, ".spiceinit")):
        os.symlink(os.path.join(os.path.dirname(wd), ".spiceinit"), os.path.join(wd, ".spiceinit"))
    k, fr = _k_runs(c, wd, band, fine)
    out = common.ngspice(noise_deck(c, band, fine, k["p"], k["n"], f_bb), wd, "cfmod.sp")
    m = re.search(r"^kvdd\s*=\s*([-+0-9.eE]+)", out, re.M)
    if not m:
        raise common.BenchError("cfix_mod: no kvdd in the .ac's output")
    kvdd = float(m.group(1))
    names, vals = phase_noise.read_raw(os.path.join(wd, "cfmod_noise.raw"))
    dev, fb, _ = phase_noise.split_sources(names, vals)
    f_out = np.asarray(f_out, float)
    lf = np.log(fb)

    def at(s):
        return np.exp(np.interp(np.log(f_out), lf, np.log(np.maximum(s, 1e-60))))
    if f_out.min() < fb[0] * (1 - 1e-9) or f_out.max() > fb[-1] * (1 + 1e-9):
        raise common.BenchError("cfix_mod: phase noise asked outside the .noise offsets")
    lw, lb = np.zeros(len(f_out)), np.zeros(len(f_out))
    shares = {g: np.zeros(len(f_out)) for g, _ in SHARE}
    rest = np.zeros(len(f_out))
    for d, (w, fl) in dev.items():
        g = share_of(d)
        a, b = fm_l(at(w), f_out), fm_l(at(fl), f_out)
        if g is None:
            rest += a + b
            continue
        lw += a
        lb += b
        shares[g] += a + b
    i1 = int(np.argmin(np.abs(f_out - 1e6)))
    db = lambda x: 10 * math.log10(max(float(x), 1e-30))  # noqa: E731
    figs = {"pn_cfmod_kp_mhz_v": k["p"] / 1e6, "pn_cfmod_kn_mhz_v": k["n"] / 1e6,
            "pn_cfmod_vdd_khz_mv": kvdd / 1e6,
            "pn_cfmod_rest_dbc": db(rest[i1])}
    for g, _ in SHARE:
        figs[f"pn_cfmod_{g}_dbc"] = db(shares[g][i1])
    return lw, lb, figs
