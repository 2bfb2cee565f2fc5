#!/usr/bin/env python3
"""Parallel devices of an extracted netlist as one instance each.

    python3 layout/merge_parallel.py IN.spice OUT.spice

Magic extracts every finger and unit cell as its own instance (the core: 2650 against the
schematic's 417 lines). Instances of one kit device with the same terminals and the same
parameters are one instance with m = their count (m multiplies in the kit's models, so the
circuit is the same); a MOS's drain and source may be swapped (the kit's MOS are symmetric; its
ad/as and pd/ps swap with them). Every other line is kept as it is. Prints the counts.

Tied source and drain (a MOS capacitor: the fine units, MCP/MCN, MCB): Magic writes the node's
diffusion once, under ad/pd, and as = ps = 0; but on the first such device of a node it writes as
and ps as that node's whole Metal1 area and perimeter (the kit's extraction style has no diffusion
resist class; the core's tail read as=178.1 um2, ps=1445.7 um, the tail's Metal1 in Magic's .ext,
a 179 fF junction at 2 f0). Such an as/ps is set to 0, as on its siblings, and counted.
"""
import sys

MERGED = ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def parse(line):
    """(name, nodes, model, params) of an X line whose model is one of MERGED, else None."""
    t = line.split()
    for i, x in enumerate(t):
        if x in MERGED:
            p = {}
            for kv in t[i + 1:]:
                if "=" not in kv:
                    return None
                k, v = kv.split("=", 1)
                p[k.lower()] = v
            return t[0], t[1:i], x, p
    return None


def untie(nodes, model, p):
    """A MOS with drain = source: as and ps to 0 (True if they were not)."""
    if model not in MOS or len(nodes) != 4 or nodes[0] != nodes[2]:
        return False
    changed = any(p.get(k, "0") not in ("0", "0.0") for k in ("as", "ps"))
    if changed:
        p["as"], p["ps"] = "0", "0"
    return changed


def key(nodes, model, p):
    """The group key: a MOS with its drain and source in order (its S/D parameters with them)."""
    m = p.get("m", "1")
    q = {k: v for k, v in p.items() if k != "m"}
    if model in MOS and len(nodes) == 4 and nodes[2] < nodes[0]:
        nodes = [nodes[2], nodes[1], nodes[0], nodes[3]]
        q = {SWAP.get(k, k): v for k, v in q.items()}
    return (model, tuple(nodes), tuple(sorted(q.items()))), float(m)


def merge(lines):
    """Lines in, lines out, and (instances in, instances out, tied areas set to 0)."""
    groups, order, out, n_in, n_tied = {}, [], [], 0, 0
    for line in lines:
        d = parse(line) if line[:1] in "Xx" else None
        if d is None:
            out.append(line.rstrip("\n"))
            continue
        n_in += 1
        n_tied += untie(d[1], d[2], d[3])
        k, m = key(d[1], d[2], d[3])
        if k not in groups:
            groups[k] = [d[0], 0.0]
            order.append(k)
            out.append(k)            # placeholder, written below
        groups[k][1] += m
    text = []
    for item in out:
        if isinstance(item, tuple):
            name, m = groups[item]
            model, nodes, params = item
            ps = " ".join(f"{k}={v}" for k, v in params)
            ms = f"{m:g}"
            text.append(f"{name} {' '.join(nodes)} {model} {ps} m={ms}".replace("  ", " "))
        else:
            text.append(item)
    return text, (n_in, len(order), n_tied)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    lines, (a, b, t) = merge(open(sys.argv[1]).readlines())
    with open(sys.argv[2], "w") as fh:
        fh.write("\n".join(lines) + "\n")
    print(f"merge_parallel: {a} instances of {', '.join(MERGED)} into {b}; "
          f"{t} tied source/drain areas set to 0")


if __name__ == "__main__":
    main()
