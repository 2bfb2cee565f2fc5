"""Part div_landing of the `blocks` bench (outside CI: -D parts=div_landing): div32's restart into
every landing index, at 4.0 GHz.

For each index n = 0..7 (tb/div_bench.py sel_bits: div32's sel0..2), in one transient: rst held
2 ns with the DCO clock running, the select moved 0.5 ns after rst rises, then released. Per index:
the stage states q0..q2 at the end of the hold (each must equal its select bit), the highest level
of each held stage's contended node over the hold's last ns (y of a stage held at q = 0, x of a
stage held at q = 1: div32's header), and the first DIV rise after the retimed release in DCO
cycles (as div_restart_delay_cycles), which must lie n - 3 cycles from index 3's, within 0.25.
The largest |Vds|, |Vgs|, |Vgd| of every device of the three stages after the first release, for
the kit's rating (1.5 V, tb/stress.py kit_vds_max): the select's own devices, div2_tspc's devices
in these stages, and those of div_bench's dummy stage (div2_tspc unchanged, on dco_buf's outb at
the same 4.0 GHz): the TSPC's dynamic nodes ride above and below the rails by the clock's
coupling, in every stage. Figures: land_cycles_nN, land_shift_nN (cycles from index 3's),
land_state_errors, land_hold_y_max_v, land_hold_x_max_v, land_vmax_sel_dev_v,
land_vmax_stage_dev_v, land_vmax_ref_dev_v, land_tap4_lead_min_ps and _max_ps (tap4's rise before each of the first two
DIV rises after every release, all indices: tap4's phase to DIV); the part fails on a wrong state
or landing.
"""
import numpy as np

import common
import div_bench as db

ORDER = [3, 0, 1, 2, 4, 5, 6, 7]
NODES = [f"v(xdiv.xd{k}.{n})" for k in range(3) for n in ("x", "y", "o")] + \
    [f"v(xdiv.q{k})" for k in range(3)]
# the three selectable stages: cell, and each port's node in the deck (div32's XD0..XD2)
STAGES = [("div2_tspc_rs", dict(clk="ck", rst="xdiv.rsti", sel="s0", q="xdiv.q0", qb="xdiv.qb0")),
          ("div2_tspc_rsh", dict(clk="xdiv.qb0", rst="xdiv.rsti", sel="s1", q="xdiv.q1", qb="tap4")),
          ("div2_tspc_rsh", dict(clk="tap4", rst="xdiv.rsti", sel="s2", q="xdiv.q2", qb="xdiv.qb2"))]
# div_bench's dummy stage on dco_buf's outb (div2_tspc, unchanged, at the same 4.0 GHz): the
# reference for the stage's own devices
DUMMY = ("div2_tspc", dict(clk="ckb", rst=None, q="dq", qb="dqb", vdd_ck="vdum"))
SUPPLY = {"vdd_ck": "vdiv", "vss": None}
BASE = {f"M{i}" for i in range(1, 14)} | {"MR"}     # div2_tspc's own devices


def devices(netlist, cell):
    """(name, drain, gate, source) of each MOS in the cell's subcircuit of the run's netlist."""
    out, on = [], False
    for ln in open(netlist):
        w = ln.split()
        if not w:
            continue
        if w[0].lower() == ".subckt":
            on = w[1] == cell
        elif w[0].lower() == ".ends":
            on = False
        elif on and w[0].upper().startswith("XM") and len(w) > 5:
            out.append((w[0][1:].upper(), w[1], w[2], w[3]))
    if not out:
        raise common.BenchError(f"div_landing: no devices of {cell} in {netlist}")
    return out


def node_of(k, ports, n):
    if n in ports:
        return ports[n]
    if n in SUPPLY:
        return SUPPLY[n]
    return f"xdum.{n}" if k == "dum" else f"xdiv.xd{k}.{n}"


def run(c):
    vdd = c["vdd"]
    f = db.F0
    T = 1.0 / f
    pts, ev, tt = [(0.0, 1), (1.0e-9, 0)], [], 1.0e-9
    selp = [[(0.0, 0)] for _ in range(3)]
    for k, n in enumerate(ORDER):
        ta = tt + (6.0 + 0.37 * k) * 1e-9 + 0.043e-9 * k
        tr = ta + 2.0e-9 + 0.041e-9 * k
        pts += [(ta, 1), (tr, 0)]
        for b, lv in zip(selp, db.sel_bits(n)):
            b.append((ta + 0.5e-9, lv))
        ev.append((ta, tr, n))
        tt = tr
    tstop = tt + 7e-9
    body = f"Vr rst 0 PWL({db._pwl(pts, vdd)})\nVen en 0 {{vdd}}\n"
    sel = [f"PWL({db._pwl(b, vdd)})" for b in selp]
    devs = [(k, devices(c["netlist"], cell), ports) for k, (cell, ports) in enumerate(STAGES)]
    devs.append(("dum", devices(c["netlist"], DUMMY[0]), DUMMY[1]))
    inner = sorted({node_of(k, p, n) for k, dl, p in devs for d in dl for n in d[1:]} - {None})
    nodes = list(dict.fromkeys(["v(ck)", "v(xdiv.rsti)", "v(div)", "v(tap4)"] + NODES
                               + [f"v({n})" for n in inner]))
    t, v = db._sim(c, "landing", db._deck(c, f, body, tstop, nodes, sel=sel), nodes)
    th = vdd / 2
    ck = db._cross(t, v["v(ck)"], th)
    rel = db._cross(t, v["v(xdiv.rsti)"], th, False)
    dv = db._cross(t, v["v(div)"], th)
    t4 = db._cross(t, v["v(tap4)"], th)
    figs, cyc, bad, cmax, lead = {}, {}, 0, {"x": 0.0, "y": 0.0}, []
    for ta, tr, n in ev:
        bits = db.sel_bits(n)
        m = (t > tr - 1e-9) & (t < tr)
        for k, b in enumerate(bits):
            q = v[f"v(xdiv.q{k})"][m]
            if (q.min() > th) != bool(b) or (q.max() < th) != (not b):
                bad += 1
                print(f"div_landing: index {n}: stage {k} not held at q = {b}")
            node = "x" if b else "y"
            cmax[node] = max(cmax[node], float(v[f"v(xdiv.xd{k}.{node})"][m].max()))
        rr = rel[(rel > tr) & (rel < tr + 4 * T)]
        if len(rr) != 1:
            raise common.BenchError(f"div_landing: no clean retimed release after {tr * 1e9:.3f} ns")
        e0 = ck[ck < rr[0]][-1]
        d = dv[dv > rr[0]]
        if not len(d):
            raise common.BenchError(f"div_landing: no DIV edge after index {n}'s release")
        cyc[n] = float((d[0] - e0) * f)
        lead += [x - t4[t4 < x][-1] for x in d[:2] if x < (ev[ev.index((ta, tr, n)) + 1][0]
                                                           if n != ORDER[-1] else tstop)]
        figs[f"land_cycles_n{n}"] = cyc[n]
    for n in ORDER:
        figs[f"land_shift_n{n}"] = cyc[n] - cyc[3]
        if abs(cyc[n] - cyc[3] - (n - 3)) > 0.25:
            bad += 1
            print(f"div_landing: index {n} lands {cyc[n] - cyc[3]:+.3f} cycles from index 3's")
    # every device's largest |Vds|, |Vgs|, |Vgd| after the first release: the select's own devices
    # and div2_tspc's (the same devices as the unchanged stages 3 and 4)
    m = t > 1.0e-9
    vv = lambda n: np.zeros(int(m.sum())) if n is None else v[f"v({n})"][m]   # noqa: E731
    vmax = {"sel": 0.0, "base": 0.0, "ref": 0.0}
    for k, dl, ports in devs:
        for name, d, g, src in dl:
            vd, vg, vs = (vv(node_of(k, ports, n)) for n in (d, g, src))
            x = max(np.abs(vd - vs).max(), np.abs(vg - vs).max(), np.abs(vg - vd).max())
            key = "ref" if k == "dum" else "base" if name in BASE else "sel"
            vmax[key] = max(vmax[key], float(x))
    figs.update(land_tap4_lead_min_ps=float(min(lead)) * 1e12,
                land_tap4_lead_max_ps=float(max(lead)) * 1e12)
    figs.update(land_state_errors=float(bad), land_hold_y_max_v=cmax["y"],
                land_hold_x_max_v=cmax["x"], land_vmax_sel_dev_v=vmax["sel"],
                land_vmax_stage_dev_v=vmax["base"], land_vmax_ref_dev_v=vmax["ref"])
    if bad:
        raise common.BenchError(f"div_landing: {bad} wrong states, landings or levels ({figs})")
    return figs
