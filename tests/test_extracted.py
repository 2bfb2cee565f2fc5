"""The extracted core's plumbing on netlists with a known answer: schematic names on extracted
instances (tb/extracted_names.py: drain and source swapped, a second merged group, two devices
told apart by finger width, a resistor turned round), the counts printed (tb/netlist_counts.py),
and the tank node's MIM and wiring loads (tb/dco_tune.py tank_loads).
Inputs: tests/cases/extract/ (schematic.spice, extracted.spice with extracted.expect)."""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
import extracted_names as en  # noqa: E402
import netlist_counts as nc  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "extract")


def _read(name):
    return open(os.path.join(CASES, name)).read()


def case_names_known():
    text, named, total = en.rename(_read("schematic.spice"), _read("extracted.spice"), "dco_core")
    assert (named, total) == (8, 8), (named, total)
    want = dict(ln.split() for ln in _read("extracted.expect").splitlines()
                if ln.strip() and not ln.startswith("#"))
    got = {}
    for a, b in zip(_read("extracted.spice").splitlines(), text.splitlines()):
        if a.startswith("X"):
            got[a.split()[0]] = b.split()[0]
            assert a.split()[1:] == b.split()[1:], (a, b)   # only the name changes
    assert got == want, (got, want)
    assert "Cw1 outp outn 1e-14" in text


def case_names_unmatched_fails():
    bad = _read("extracted.spice").replace("X5 cfb cfp vss rppd", "X5 cfb cfn vss rppd")
    try:
        en.rename(_read("schematic.spice"), bad, "dco_core")
    except ValueError as e:
        assert "X5" in str(e)
    else:
        raise AssertionError("an instance on nets no schematic device has was named")


def case_counts_known():
    c = nc.counts(_read("extracted.spice"), "dco_core")
    assert c["models"] == {"sg13_lv_nmos": [5, 27.0], "cap_cmim": [2, 3.0], "rppd": [1, 1.0]}, c
    assert (c["wiring_c"], c["other"]) == (3, 1), c
    # outp outn tail vss sa0 sa1 cfb cfp a g net_x (ground 0 not counted)
    assert c["nodes"] == 11, c


def case_counts_missing_cell_fails():
    try:
        nc.counts(_read("extracted.spice"), "dco_buf")
    except ValueError:
        return
    raise AssertionError("a missing cell was counted")


def case_tank_loads_known():
    import dco_tune
    mim, wire = dco_tune.tank_loads(_read("extracted.spice"))
    unit = 1.5 * 1.78 * 1.78 + 0.04 * 2 * (1.78 + 1.78)          # fF, one 1.78 um MIM
    assert abs(mim * 1e15 - 3 * unit) < 1e-9, mim
    assert abs(wire * 1e15 - 50.0) < 1e-9, wire                   # 40 to vss, 10 to outn once
    mim_n, wire_n = dco_tune.tank_loads(_read("extracted.spice").replace("X3 outp", "X3 outn"), "outp")
    assert abs(mim_n * 1e15 - unit) < 1e-9 and abs(wire_n * 1e15 - 50.0) < 1e-9


def case_tank_loads_schematic_estimate():
    import dco_tune
    text = _read("schematic.spice").replace(".ends", "XCWP outp vss cparasitic C=40f\n.ends")
    mim, wire = dco_tune.tank_loads(text)
    assert abs(wire * 1e15 - 40.0) < 1e-9, wire


def case_join_keeps_area_sums():
    text, _, _ = en.rename(_read("schematic.spice"), _read("extracted.spice"), "dco_core")
    joined, gone = en.join(text, "dco_core")
    assert gone == 1, gone                      # XM1__2 into XM1; the others stand alone
    xm1 = [ln.split() for ln in joined.splitlines() if ln.startswith("XM1 ")]
    assert len(xm1) == 1 and not any(ln.startswith("XM1__2") for ln in joined.splitlines())
    t = xm1[0]
    assert t[1:6] == ["outp", "outn", "tail", "vss", "sg13_lv_nmos"], t
    p = dict(w.split("=", 1) for w in t[6:])
    assert float(p["m"]) == 12
    # X0 (turned round, m=8: ad 0.38p, pd 2.38u) and X1 (m=4: ad 0.68p, pd 4.68u): sums kept
    assert abs(12 * float(p["ad"]) - (8 * 0.38e-12 + 4 * 0.68e-12)) < 1e-18, p
    assert abs(12 * float(p["as"]) - 12 * 0.38e-12) < 1e-18, p
    assert abs(12 * float(p["pd"]) - (8 * 2.38e-6 + 4 * 4.68e-6)) < 1e-12, p
    # XMW1 and XMW2 differ in w: never joined
    assert sum(ln.startswith(("XMW1 ", "XMW2 ")) for ln in joined.splitlines()) == 2
