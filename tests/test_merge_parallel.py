"""Parallel devices of an extracted netlist merged (layout/merge_parallel.py), on a netlist with a
known answer: equal fingers, drain and source swapped (with ad/as swapped), an edge finger, an m
already given, MIM plates the other way round (not merged), resistors (kept), a MOS capacitor
whose tied source carries its node's metal area (set to 0, then merged with its sibling).
Inputs: tests/cases/layout/ (fingers.spice with fingers.expect)."""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import merge_parallel as mp  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "layout")


def case_fingers_known():
    lines, (n_in, n_out, n_tied) = mp.merge(open(os.path.join(CASES, "fingers.spice")).readlines())
    assert (n_in, n_out, n_tied) == (12, 7, 1), (n_in, n_out, n_tied)
    got = {}
    for line in lines:
        if line[:1] == "X":
            t = line.split()
            ms = [x for x in t if x.startswith("m=")]
            got[t[0]] = ms[0][2:] if ms else "-"
    want = {}
    for line in open(os.path.join(CASES, "fingers.expect")):
        if line.strip() and not line.startswith("#"):
            a, b = line.split()
            want[a] = b
    assert got == want, (got, want)
    assert any(line.startswith("Cw0 a b") for line in lines)


def case_swapped_finger_keeps_its_areas():
    # X3 (vss g a, ad 57f, as 30f) is X2 (a g vss, ad 30f, as 57f) turned round: one group
    k2, _ = mp.key(["a", "g", "vss", "vss"], "sg13_lv_nmos", {"ad": "30f", "as": "57f"})
    k3, _ = mp.key(["vss", "g", "a", "vss"], "sg13_lv_nmos", {"ad": "57f", "as": "30f"})
    assert k2 == k3
    # but not X1's (equal areas), a different finger
    k1, _ = mp.key(["vss", "g", "a", "vss"], "sg13_lv_nmos", {"ad": "57f", "as": "57f"})
    assert k1 != k2
