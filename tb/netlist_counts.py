#!/usr/bin/env python3
"""Device and node counts of an extracted netlist.

    python3 tb/netlist_counts.py NETLIST.spice [CELL]

Prints one line for the cell (default: the first .subckt): its instances by model (X lines, the
model the first word with no '=' after the nodes that is not a node), the sum of their m, its
wiring capacitors (C lines), other elements, and its nodes (every distinct node of every element
and port, ground '0' left out).  Exit 1 when the cell is missing or holds no instance.
"""
import re
import sys

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "cap_rfcmim",
          "rppd", "rhigh", "rsil", "npn13G2", "cparasitic")


def cell_lines(text, cell=None):
    """(name, ports, element lines) of one .subckt, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    rx = r"^\.subckt\s+(%s)\s+(.*?)$(.*?)^\.ends" % (re.escape(cell) if cell else r"\S+")
    m = re.search(rx, text, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"no .subckt {cell or ''} in the netlist".replace("  ", " "))
    body = [ln.strip() for ln in m.group(3).split("\n")]
    return m.group(1), m.group(2).split(), [ln for ln in body if ln and ln[0] not in "*."]


def counts(text, cell=None):
    """{'cell', 'models': {model: [instances, sum of m]}, 'wiring_c', 'other', 'nodes'}."""
    name, ports, lines = cell_lines(text, cell)
    models, nodes, wiring, other = {}, set(ports), 0, 0
    for ln in lines:
        t = ln.split()
        kind = t[0][0].upper()
        if kind == "X":
            i = next((k for k, w in enumerate(t[1:], 1) if w in MODELS), None)
            if i is None:
                raise ValueError(f"{t[0]}: no known model on the line")
            nodes.update(t[1:i])
            m = next((float(w[2:]) for w in t[i + 1:] if w.lower().startswith("m=")), 1.0)
            c = models.setdefault(t[i], [0, 0.0])
            c[0] += 1
            c[1] += m
        elif kind in "CRL" and len(t) >= 4:
            nodes.update(t[1:3])
            if kind == "C":
                wiring += 1
            else:
                other += 1
        else:
            raise ValueError(f"{t[0]}: an element this count does not know")
    nodes.discard("0")
    return {"cell": name, "models": models, "wiring_c": wiring, "other": other, "nodes": len(nodes)}


def line(c):
    inst = sum(v[0] for v in c["models"].values())
    dev = sum(v[1] for v in c["models"].values())
    by = ", ".join(f"{k} {v[0]} ({v[1]:g})" for k, v in sorted(c["models"].items()))
    return (f"{c['cell']}: {inst} instances ({dev:g} devices with m): {by}; "
            f"{c['wiring_c']} wiring capacitors, {c['other']} other elements; {c['nodes']} nodes")


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    c = counts(open(sys.argv[1]).read(), sys.argv[2] if len(sys.argv) == 3 else None)
    if not c["models"]:
        sys.exit(f"netlist_counts: {c['cell']} holds no device")
    print("netlist_counts " + sys.argv[1] + ": " + line(c))


if __name__ == "__main__":
    main()
