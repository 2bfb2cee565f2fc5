"""Part stress of the `blocks` bench: peak voltages across the DCO core's MOS devices at this corner.

One transient a band, the lowest and the highest band in use (as this run's dco_tune found them:
its bands.csv in $SIGNOFF_DIR/dco_tune, and its bands_in_use in corner["prior"], which must agree),
both at fine code 32, run side by side: phase_noise's free run of the band (spice/dco.spice: dco_core,
coil, bias_mirror, the tank loaded as dco_tune loads it; its deck, step and length,
phase_noise.free_plan: 30 cycles, at least 100 samples a cycle, about 7.5 ns), with this part's nets
saved too; its tank, tail and held vectors are left in stress/free_BAND.npz, which phase_noise reads
in place of running the same deck again (and removes).  At 100 samples a cycle a sampled sine peak
reads at most 0.05 % low, and each peak is refined by the parabola through its three samples.  The
start-up kick settles within about 3 ns: in a 30 ns run of band 20 at typical, fine 32, each 1 ns
window's differential peak read 1.1375 V (0-1 ns), 1.0984 (2-3), 1.0962 (4-5) and 1.0959 (29-30),
and every device peak was within 0.1 % of its 29-30 ns value from 3 ns on; so the peaks are read
over the run's last MEAS = 2 ns (8 cycles), at least SETTLE = 4 ns after its start, and each run
checks itself: the differential peaks of the window's two halves must agree within SETTLED
(0.3 %), else the part fails (not settled).

The devices are read from this run's dco_core netlist with their terminals (drain gate source
bulk), and their nodes probed as v(xdco.xcore.NODE) (ports: the dco level's nets):
  pair  XM1, XM2            the cross-coupled pair (gate on one tank node, drain on the other)
  cfix  XMCP, XMCN          the MOS half of the fixed tank capacitance: gate on its own node (cfp,
                            cfn), in series with a cap_cmim from the tank node and biased through
                            rppd, the rest at vss; its gate node's peak is the oxide's stress
        XMCB                cfb's decoupling MOS (gate on cfb, the rest at vss)
  fine  XMF[0], XMF[63]     fine units (source and drain on the tail); at code 32 unit 0's line is
                            high (gate low, unit off) and unit 63's low (gate high, unit on)
Figures (V, the largest over both bands and both devices of a kind, absolute):
  vpk_pair_g_v, vpk_pair_gd_v, vpk_pair_gs_v, vpk_pair_ds_v, vpk_cfix_g_v, vpk_cfix_gd_v,
  vpk_fine_g_v, vpk_fine_gd_v; vmin_cfix_gs_v, the lowest gate-channel voltage of the fixed MOS
  capacitors (signed, the lower of both bands and devices: their overdrive at the swing's trough,
  which must hold them in inversion); and vmax_ds_kit_v, the kit's rating for sg13_lv devices, read from
  the header of its model file libs.tech/ngspice/models/sg13g2_moslv_parm.lib ("Maximum
  drain-source voltage: 1.5").  The kit's process specification (libs.doc/doc/
  SG13G2_os_process_spec.pdf, Rev. 1.2, sections 2.1 NMOS and 2.2 PMOS) states VGS <= 1.65 V at
  125 C for the thin-oxide devices; it is a PDF that this bench does not read, so that figure is
  not printed.  stress_cpu_min: this part's CPU time (its ngspice runs, user plus system).
Coarse bank (DR-16), in the same runs: every bit's series switch XMSk (between its switch nodes
sak and sbk), its shunts XMAk, XMBk (switch node to vss) and the bias elements of its switch nodes,
the ties XMUAk, XMUBk (PMOS from sak to the bit's follower node tppk, sbk to tpnk, gate on its driven
line cgk, bulk on its source), each taken as "on" or "off" by the bit's state in that band; and the
bias generators on the tank, each bit's followers XMVFPk, XMVFNk (gate on a tank node) and sinks XMVSPk,
XMVSNk.  For each kind and state (sw_on, sw_off, shunt_on, shunt_off, tie_on, tie_off, vbias) the
peak |gate-drain|, |gate-source| and |drain-source| (vpk_KIND_gd_v, _gs_v, _ds_v), and the junctions'
forward bias, the largest over time of the drain's and source's bias against the bulk in the
forward sense (vfwd_KIND_v: negative means reverse-biased throughout; NMOS bulk - node, PMOS node -
bulk).  vpk_bank_max_v is the largest of the bank's gd, gs and ds; bank_margin_v the kit's rating
less it (positive: every coarse-bank device within the rating); vfwd_bank_max_v the largest
forward bias of the bank's junctions.
Per-band figures go to stress/summary.txt in the run folder.
"""
import csv
import os
import re

import numpy as np

import common
import dco_tune
import phase_noise

SETTLE = 4e-9      # least start-up kick before the window (typical: within 0.1 % from 3 ns)
MEAS = 2e-9        # peaks over 8 cycles at 4 GHz
SETTLED = 3e-3     # largest relative difference of the differential peak between the window's halves
FINE = 32          # both kinds of fine unit present: units 0..31 off (gate low), 32..63 on
KIT_MODEL = os.path.join("libs.tech", "ngspice", "models", "sg13g2_moslv_parm.lib")
# dco_core's ports and the nets they meet in spice/dco.spice (Xcore) and at the deck's top (Xdco)
PORT_NET = {"outp": "outp", "outn": "outn", "vbias": "xdco.vbias", "vdd_dco": "vdd_dco", "vss": "0"}
KINDS = {"pair": ["XM1", "XM2"], "cfix": ["XMCP", "XMCN", "XMCB"], "fine": ["XMF[0]", "XMF[63]"]}
# voltages read for each kind: the capacitors' source is their drain, so gs = gd and ds = 0
READ = {"pair": ("g", "gd", "gs", "ds"), "cfix": ("g", "gd"), "fine": ("g", "gd")}
# signed lowest values read for each kind (vmin_KIND_KEY_v): the fixed MOS capacitors' overdrive
READ_MIN = {"cfix": ("gs",)}
PORT_NET = {"outp": "outp", "outn": "outn", "vbias": "xdco.vbias", "vdd_dco": "vdd_dco", "vss": "0",
            "cclk": "cclk"}
KINDS = {"pair": ["XM1", "XM2"], "cfix": ["XMCP", "XMCN"], "fine": ["XMF[0]", "XMF[63]"]}
# voltages read for each kind: the capacitors' source is their drain, so gs = gd and ds = 0
READ = {"pair": ("g", "gd", "gs", "ds"), "cfix": ("g", "gd"), "fine": ("g", "gd")}
# the coarse bank: each bit's devices, read as on or off by the bit's state in the band
NBITS = 7
BANK = {"sw": ["XMS{k}"], "shunt": ["XMA{k}", "XMB{k}"], "tie": ["XMUA{k}", "XMUB{k}"]}
# each bit's followers and sinks (tppk, tpnk)
BANK_BIAS = [f"XMV{x}{s}{k}" for k in range(NBITS) for x in "FS" for s in "PN"]
BANK_READ = ("gd", "gs", "ds")


def bank_names():
    """Every coarse-bank device the part reads: {kind: [[names of bit k] for k]} and the bias's."""
    return {kind: [[n.format(k=k) for n in names] for k in range(NBITS)] for kind, names in BANK.items()}


def bank_devices(netlist_text):
    """{name: (drain, gate, source, bulk)} of the coarse bank's devices in dco_core (raises as
    devices() does when one is missing)."""
    names = [n for per in bank_names().values() for bit in per for n in bit] + BANK_BIAS
    out, _ = devices(netlist_text, {"bank": names})
    return out


def pmos_names(netlist_text):
    """Names of the sg13_lv_pmos devices in dco_core (their junctions are forward-biased when a
    node rises above the bulk)."""
    m = re.search(r"^\.subckt\s+dco_core\s(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    body = m.group(1) if m else ""
    return {x.group(1) for x in re.finditer(r"^(\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_pmos\s", body, re.M | re.I)}


def kit_vds_max(kit=common.KIT):
    """The kit's maximum drain-source voltage of the sg13_lv devices, from its model file header."""
    path = os.path.join(kit, KIT_MODEL)
    if not os.path.isfile(path):
        raise common.BenchError(f"the kit's model file {path} is missing")
    text = open(path).read()
    m = re.search(r"Low Voltage \(lv\) MOS Transistors.*?Maximum drain-source voltage:\s*([0-9.]+)",
                  text, re.S)
    if not m:
        raise common.BenchError(f"{path}: no 'Maximum drain-source voltage' in its lv header")
    return float(m.group(1))


def bands_in_use(path, lo=dco_tune.F_LO, hi=dco_tune.F_HI):
    """Codes of the bands in use in dco_tune's bands.csv: those whose fine range (fine 0 to 63)
    reaches into lo..hi, dco_tune's own rule."""
    if not os.path.isfile(path):
        raise common.BenchError(f"{path} is missing: part dco_tune must run first in this run")
    rows = []
    with open(path, newline="") as fh:
        for r in csv.DictReader(fh):
            try:
                code, f0, f63 = int(r["code"]), float(r["f_fine0_hz"]), float(r["f_fine63_hz"])
            except (KeyError, TypeError, ValueError):
                raise common.BenchError(f"{path}: unreadable row {r}")
            if not (np.isfinite(f0) and np.isfinite(f63)):
                raise common.BenchError(f"{path}: band {code} has a frequency that is not a number")
            rows.append((code, f0, f63))
    use = sorted(c for c, f0, f63 in rows if max(f0, f63) >= lo and min(f0, f63) <= hi)
    if not use:
        raise common.BenchError(f"{path}: no band reaches into {lo/1e9:.2f}-{hi/1e9:.2f} GHz")
    return use


def devices(netlist_text, kinds=KINDS):
    """{name: (drain, gate, source, bulk)} of the named devices in the dco_core subcircuit, and its
    port list; a device that is missing, or a port not in PORT_NET, raises."""
    m = re.search(r"^\.subckt\s+dco_core\s(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not m:
        raise common.BenchError("dco_core is not in this run's netlist")
    body = re.sub(r"\n\+", " ", m.group(1))
    head, rest = body.split("\n", 1)
    ports = head.split()
    for p in ports:
        if p not in PORT_NET and not re.fullmatch(r"(coarse|fine)\d+", p):
            raise common.BenchError(f"dco_core has a port {p} this part does not know")
    out = {}
    for names in kinds.values():
        for n in names:
            d = re.search(r"^%s\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_[np]mos\s" % re.escape(n),
                          rest, re.M | re.I)
            if not d:
                raise common.BenchError(f"dco_core has no sg13_lv MOS named {n}")
            out[n] = d.groups()
    return out, ports


def net(node, ports):
    """Deck net of a dco_core node: a port's net at the top, else xdco.xcore.NODE; '0' is ground."""
    if node in ports:
        return PORT_NET.get(node, node)
    return f"xdco.xcore.{node}"


def peak(v):
    """Largest value of samples v, refined by the parabola through the largest sample and its two
    neighbours (where it has both)."""
    v = np.asarray(v, float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise common.BenchError("peak: no samples, or samples that are not numbers")
    i = int(np.argmax(v))
    if 0 < i < v.size - 1:
        a, b, c = v[i - 1], v[i], v[i + 1]
        den = a - 2 * b + c
        if den < 0:
            return float(b - (a - c) ** 2 / (8 * den))
    return float(v[i])


def stress(wave, devs, ports):
    """Peak |v| of each kind's gate, gate-drain (and for the pair gate-source and drain-source),
    the largest over its devices; and the lowest signed gate-source of the fixed MOS capacitors,
    the lowest over its devices.  wave: {net: samples} (the net '0' is ground)."""
    def v(node):
        n = net(node, ports)
        return np.zeros_like(next(iter(wave.values()))) if n == "0" else wave[n]
    out = {}
    for kind, names in KINDS.items():
        for name in names:
            d, g, s, _ = devs[name]
            for key, x in (("g", v(g)), ("gd", v(g) - v(d)), ("gs", v(g) - v(s)), ("ds", v(d) - v(s))):
                if key not in READ[kind]:
                    continue
                k = f"vpk_{kind}_{key}_v"
                out[k] = max(out.get(k, 0.0), peak(np.abs(x)))
            for key, x in (("gs", v(g) - v(s)),):
                if key not in READ_MIN.get(kind, ()):
                    continue
                k = f"vmin_{kind}_{key}_v"
                out[k] = min(out.get(k, np.inf), -peak(-x))
    return out


def bank_stress(wave, devs, ports, band, pmos):
    """The coarse bank's peaks in one band: {figure: V}, each kind by the state of its bit (bit k
    on when band has bit k set); pmos: the names of the PMOS devices."""
    def v(node):
        n = net(node, ports)
        return np.zeros_like(next(iter(wave.values()))) if n == "0" else wave[n]
    groups = []
    for kind, per in bank_names().items():
        for k, names in enumerate(per):
            groups.append((f"{kind}_{'on' if (band >> k) & 1 else 'off'}", names))
    groups.append(("vbias", BANK_BIAS))
    out = {}
    for kind, names in groups:
        for name in names:
            d, g, s, b = devs[name]
            vd, vg, vs, vb = v(d), v(g), v(s), v(b)
            for key, x in (("gd", vg - vd), ("gs", vg - vs), ("ds", vd - vs)):
                k_ = f"vpk_{kind}_{key}_v"
                out[k_] = max(out.get(k_, 0.0), peak(np.abs(x)))
            sgn = 1.0 if name in pmos else -1.0
            fwd = max(peak(sgn * (vd - vb)), peak(sgn * (vs - vb)))
            k_ = f"vfwd_{kind}_v"
            out[k_] = max(out.get(k_, -np.inf), fwd)
    return out


def _tran(c, wd, row, nets):
    """One transient of the DCO at (band, FINE), row = (code, f_lo, f_hi, amp) of the band (phase_
    noise.band_choice): phase_noise's free run of that band (its deck, step and length,
    phase_noise.free_plan), with this part's nets saved too; its tank, tail and held vectors are
    left for phase_noise in free_BAND.npz (phase_noise.shared_free).  Returns {net: samples} over
    the run's last MEAS."""
    band = row[0]
    h, tstop = phase_noise.free_plan(row)
    if tstop - MEAS < SETTLE:
        raise common.BenchError(f"stress band {band}: the free run ends {tstop * 1e9:.2f} ns after its "
                                f"start, less than {(SETTLE + MEAS) * 1e9:.1f}")
    own = [f"v({n})" for n in ["outp", "outn", phase_noise.TAIL] + [x for _, x in phase_noise.HELD]]
    saves = [n for n in nets if n != "0" and f"v({n})" not in own]
    data = os.path.join(wd, f"band{band}.dat")
    deck = phase_noise.isf_deck(c, band, FINE, h, tstop, [], data, extra=saves)
    common.ngspice(deck, wd, f"band{band}.sp")
    raw = np.loadtxt(data)
    os.remove(data)
    nown = len(own)
    if raw.ndim != 2 or raw.shape[1] != 2 * (nown + len(saves)):
        raise common.BenchError(f"stress band {band}: wrdata gave {raw.shape}, not {nown + len(saves)} vectors")
    np.savez(phase_noise.shared_free(c, band), raw=raw[:, :2 * nown],
             deck=phase_noise.isf_deck(c, band, FINE, h, tstop, [], "shared.dat"))
    t = raw[:, 0]
    sel = t >= tstop - MEAS
    if np.count_nonzero(sel) < MEAS / h / 2:
        raise common.BenchError(f"stress band {band}: too few samples in the window")
    w = {n: raw[sel, 2 * (nown + i) + 1] for i, n in enumerate(saves)}
    w["outp"], w["outn"] = raw[sel, 1], raw[sel, 3]
    w[phase_noise.TAIL] = raw[sel, 5]
    for i, (_, x) in enumerate(phase_noise.HELD):
        w[x] = raw[sel, 7 + 2 * i]
    settled(w["outp"] - w["outn"], f"stress band {band}")
    return w


def settled(vd, where):
    """The differential peaks of the first and second half of the window agree within SETTLED."""
    h = len(vd) // 2
    a, b = peak(np.abs(vd[:h])), peak(np.abs(vd[h:]))
    if abs(a - b) > SETTLED * max(a, b):
        raise common.BenchError(f"{where}: the amplitude has not settled ({a:.4f} V, then {b:.4f} V)")
    return a, b


def run(c):
    wd = common.workdir(c, "stress")
    prior = c.get("prior", {})
    if "bands_in_use" not in prior:
        raise common.BenchError("stress: no bands_in_use from dco_tune in this run (run it first)")
    use = bands_in_use(os.path.join(c["dir"], "dco_tune", "bands.csv"))
    if len(use) != int(prior["bands_in_use"]):
        raise common.BenchError(f"stress: {len(use)} bands in use in bands.csv, dco_tune printed "
                                f"{prior['bands_in_use']}")
    bands = sorted({use[0], use[-1]})
    _, _, (lo, hi) = phase_noise.band_choice(os.path.join(c["dir"], "dco_tune", "bands.csv"))
    rows = {lo[0]: lo, hi[0]: hi}
    if sorted(rows) != bands:
        raise common.BenchError(f"stress: bands {bands} in use at the ends, phase_noise's {sorted(rows)}")
    text = open(c["netlist"]).read()
    devs, ports = devices(text)
    bdevs = bank_devices(text)
    pmos = pmos_names(text)
    nets = sorted({net(n, ports) for d in devs.values() for n in d[:3]}
                  | {net(n, ports) for d in bdevs.values() for n in d})
    t0 = os.times()
    waves = common.parallel(lambda b: _tran(c, wd, rows[b], nets), bands)
    t1 = os.times()
    per = [dict(stress(w, devs, ports), **bank_stress(w, bdevs, ports, b, pmos))
           for w, b in zip(waves, bands)]
    keys = list(dict.fromkeys(k for p in per for k in p))
    figs = {k: (min if k.startswith("vmin_") else max)(p[k] for p in per if k in p) for k in keys}
    figs["vmax_ds_kit_v"] = kit_vds_max()
    bank = [v for k, v in figs.items() if k.startswith("vpk_") and k.split("_")[1] in
            ("sw", "shunt", "tie", "vbias") and k.endswith(("_gd_v", "_gs_v", "_ds_v"))]
    if not bank:
        raise common.BenchError("stress: no coarse-bank device was read")
    figs["vpk_bank_max_v"] = max(bank)
    figs["bank_margin_v"] = figs["vmax_ds_kit_v"] - figs["vpk_bank_max_v"]
    figs["vfwd_bank_max_v"] = max(v for k, v in figs.items() if k.startswith("vfwd_"))
    # this part's CPU time: its ngspice runs, user plus system
    figs["stress_cpu_min"] = ((t1.children_user - t0.children_user)
                              + (t1.children_system - t0.children_system)) / 60
    with open(os.path.join(wd, "summary.txt"), "w") as fh:
        fh.write(f"corner {c['name']} bands {bands} (in use {use[0]}..{use[-1]}) fine {FINE}\n")
        for b, p in zip(bands, per):
            fh.write(f"band {b}: " + ", ".join(f"{k} {v:.4f}" for k, v in p.items()) + "\n")
    return figs
