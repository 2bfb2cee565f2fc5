#!/usr/bin/env python3
"""Schematic names on an extracted netlist's instances.

    python3 tb/extracted_names.py SCHEMATIC.spice EXTRACTED.spice OUT.spice [CELL]

Magic numbers its instances (X0, X1, ...); the benches find devices by their schematic names
(XM1, XMS6, XRBP, ...).  Each instance of the extracted cell takes the name of the schematic
device with the same model, terminals (a MOS's drain and source either way round) and length
(where the schematic has two such devices, also the finger width w / ng within 1 %: a device may
be drawn with other fingers than the schematic's); a second merged instance of one device (fingers with other diffusion areas)
takes the name with __2, __3, ...  Then (join) a device's instances that differ only in their
drain and source areas become one, their area and perimeter sums kept (the merged core's 412
instances into 328: a DCO deck 24 % less CPU, its waveform the same to 0.4 uV).  Every other value
and every wiring capacitor is the extraction's.  An instance that matches no device, or matches two devices that differ, fails
(exit 1): LVS has matched the two netlists, so either is a fault of this script's reading.
Prints the count named.
"""
import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
CAPS = ("cap_cmim",)
RES = ("rppd", "rhigh", "rsil")


def value(v):
    """A SPICE value in SI units (1.78u, 0.5e-6, 10u)."""
    sc = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    m = re.fullmatch(r"([-+0-9.eE]+?)([fpnumk]?)", v.strip().lower())
    if not m:
        raise ValueError(f"not a value: {v}")
    return float(m.group(1)) * sc.get(m.group(2), 1.0)


def body(text, cell):
    """(head line, [element lines]) of .subckt cell, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    m = re.search(r"^(\.subckt\s+%s\s.*?)$(.*?)^\.ends" % re.escape(cell), text, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"no .subckt {cell}")
    return m.group(1), [ln for ln in m.group(2).split("\n") if ln.strip()]


def key(line):
    """(matching key, finger width) of an X line of a MOS, MIM or resistor, else None."""
    t = line.split()
    if not t or t[0][0] not in "Xx":
        return None
    i = next((k for k, w in enumerate(t) if w in MOS + CAPS + RES), None)
    if i is None:
        return None
    model, nodes = t[i], t[1:i]
    p = dict(w.lower().split("=", 1) for w in t[i + 1:] if "=" in w)
    w, l = value(p["w"]), value(p["l"])
    if model in MOS:
        w /= float(p.get("ng", "1"))
        d, g, s, b = nodes
        nodes = (tuple(sorted((d, s))), g, b)
    elif model in RES:
        nodes = (tuple(sorted(nodes[:2])),) + tuple(nodes[2:])
    else:
        nodes = tuple(nodes)
    return (model, nodes, round(l * 1e9)), w


def names(schematic_lines):
    """{key: [(schematic name, finger width)]}."""
    out = {}
    for ln in schematic_lines:
        k = key(ln)
        if k is not None:
            out.setdefault(k[0], []).append((ln.split()[0], k[1]))
    return out


def pick(cands, w):
    """The name among cands for an instance of finger width w: the only one, or the first of
    those within 1 % of w; None when none is."""
    if len(cands) == 1:
        return cands[0][0]
    near = [n for n, cw in cands if abs(cw - w) <= 0.01 * cw]
    return near[0] if near else None


def rename(schematic_text, extracted_text, cell):
    """The extracted text with its cell's instances named after the schematic; (text, named, total)."""
    _, sch = body(schematic_text, cell)
    table = names(sch)
    used, named, total, bad = {}, 0, 0, []
    src = re.sub(r"\n\+", " ", extracted_text).split("\n")
    out, inside = [], False
    for ln in src:
        if re.match(r"^\.subckt\s+%s\s" % re.escape(cell), ln, re.I):
            inside = True
        elif re.match(r"^\.ends", ln, re.I):
            inside = False
        k = key(ln) if inside else None
        if k is None:
            out.append(ln)
            continue
        total += 1
        base = pick(table.get(k[0], []), k[1])
        if base is None:
            bad.append(ln.split()[0] + " " + " ".join(map(str, k[0])))
            out.append(ln)
            continue
        used[base] = used.get(base, 0) + 1
        new = base if used[base] == 1 else f"{base}__{used[base]}"
        out.append(new + ln[len(ln.split()[0]):])
        named += 1
    if bad:
        raise ValueError(f"{len(bad)} extracted instances match no schematic device: {bad[:5]}")
    return "\n".join(out), named, total


AREAS = ("ad", "as", "pd", "ps")
SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def join(text, cell):
    """The text with each MOS's merged instances on the same terminals (drain and source either
    way round) and with the same sizes but other drain and source areas (edge fingers) joined into
    one: m summed, and each of ad, as, pd, ps the m-weighted mean, so that their sums are the
    extraction's (the kit's junctions go with area and perimeter).  Returns (text, instances
    joined away)."""
    lines = text.split("\n")
    groups, out, inside, gone = {}, [], False, 0
    for ln in lines:
        if re.match(r"^\.subckt\s+%s\s" % re.escape(cell), ln, re.I):
            inside = True
        elif re.match(r"^\.ends", ln, re.I):
            inside = False
        t = ln.split()
        if not (inside and len(t) > 5 and t[5] in MOS):
            out.append(ln)
            continue
        d, g, s, b = t[1:5]
        p = dict(w.split("=", 1) for w in t[6:])
        if s < d:
            d, s = s, d
            p = {SWAP.get(k, k): v for k, v in p.items()}
        m = float(p.pop("m", "1"))
        k = (t[5], d, g, s, b, tuple(sorted((a, v) for a, v in p.items() if a not in AREAS)))
        if k in groups:
            gp = groups[k]
            gone += 1
        else:
            gp = groups[k] = {"name": t[0], "m": 0.0, "sum": dict.fromkeys(AREAS, 0.0), "p": p}
            out.append(k)
        gp["m"] += m
        for a in AREAS:
            gp["sum"][a] += m * value(p.get(a, "0"))
    res = []
    for item in out:
        if isinstance(item, tuple):
            gp = groups[item]
            q = dict(gp["p"])
            q.update({a: "%.9g" % (gp["sum"][a] / gp["m"]) for a in AREAS if a in q})
            res.append(f"{gp['name']} {' '.join(item[1:5])} {item[0]} "
                       + " ".join(f"{a}={v}" for a, v in q.items()) + f" m={gp['m']:g}")
        else:
            res.append(item)
    return "\n".join(res), gone


def main():
    if len(sys.argv) not in (4, 5):
        sys.exit(__doc__)
    cell = sys.argv[4] if len(sys.argv) == 5 else "dco_core"
    try:
        text, named, total = rename(open(sys.argv[1]).read(), open(sys.argv[2]).read(), cell)
    except ValueError as e:
        sys.exit(f"extracted_names: {e}")
    text, gone = join(text, cell)
    with open(sys.argv[3], "w") as fh:
        fh.write(text)
    print(f"extracted_names: {named} of {total} instances of {cell} named after the schematic; "
          f"{gone} joined to another of their device (edge fingers), {total - gone} left")


if __name__ == "__main__":
    main()
