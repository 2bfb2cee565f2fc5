#!/usr/bin/env python3
"""Command bench `xing`: the DCO bank's reach where transistors meet the other passives.

The corners pair ss with wcs passives and ff with bcs.  MIM and MOS vary independently, so this
bench runs the corner's transistors, supply and temperature against the passives, coil Q and coil
inductance that the `at` of its rows give (the parameter `passives`: wcs or bcs in place of the
corner's res, cap and hbt sections of $SIGNOFF_HEADER).  One transient of spice/dco.spice with
dco_buf as the load (dco_tune's deck): band 0 at fine 63, then band 127 at fine 0.
Figures:
  range_top_ghz     band 0 at fine 63, the bank's top
  range_bottom_ghz  band 127 at fine 0, the bank's bottom
  reach_margin_mhz  how far 4.0 GHz lies inside the reach: min(top - 4.0, 4.0 - bottom)
  xing_cpu_min      CPU-minutes of the run
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common  # noqa: E402
import core  # noqa: E402
import dco_tune  # noqa: E402

F_MID = 4.0e9
SECTIONS = ("RES", "CAP", "HBT")


def crossed_header(c, passives):
    """$SIGNOFF_HEADER with the res, cap and hbt sections set to `passives`, and the parameter
    line of `passives` (a string ngspice does not take) left out; written in the run folder."""
    if passives not in ("wcs", "bcs", "typ"):
        raise common.BenchError(f"passives = {passives!r}: wcs, bcs or typ")
    text = open(c["header"]).read()
    for sec in SECTIONS:
        rx = re.compile(r"^(\.lib\s+\S*corner%s\.lib\s+)%s_\w+$" % (sec, sec.lower()), re.M)
        text, n = rx.subn(r"\g<1>%s_%s" % (sec.lower(), passives), text)
        if n != 1:
            raise common.BenchError(f"header {c['header']}: {n} lines of corner{sec}.lib, one wanted")
    text = re.sub(r"^\.param\s+passives\s*=.*$", "", text, flags=re.M | re.I)
    path = os.path.join(c["dir"], "header_crossed.spice")
    with open(path, "w") as fh:
        fh.write(text)
    return path


def margin(top, bottom):
    """How far (Hz) 4.0 GHz lies inside the reach bottom..top; negative outside it."""
    return min(top - F_MID, F_MID - bottom)


def reach(c, wd):
    """Band 0 at fine 63 and band 127 at fine 0 in one run (Hz, unwarped)."""
    h = dco_tune.H_TUNE
    segs = dco_tune._tran(c, wd, "ends", [(0, dco_tune.NFINE - 1, 0.0), (127, 0, 0.0)], h,
                          dco_tune.SETTLE_WORST, dco_tune.MEAS)
    top, bottom = (dco_tune._unwarp(s["f"], h) for s in segs)
    if not top > bottom:
        raise common.BenchError(f"ends: band 0 at fine 63 ({top:.6g}) not above band 127 at fine 0 ({bottom:.6g})")
    return top, bottom


def main():
    t0 = os.times()
    c = common.corner()
    passives = os.environ.get("SIGNOFF_PASSIVES", "")
    if passives:
        c = dict(c, header=crossed_header(c, passives))
    wd = common.workdir(c, "xing")
    c = core._with_neighbours(c, wd)
    top, bottom = reach(c, wd)
    t1 = os.times()
    cpu = (t1.user + t1.system + t1.children_user + t1.children_system
           - t0.user - t0.system - t0.children_user - t0.children_system) / 60.0
    common.emit({"range_top_ghz": top / 1e9, "range_bottom_ghz": bottom / 1e9,
                 "reach_margin_mhz": margin(top, bottom) / 1e6, "xing_cpu_min": cpu})


if __name__ == "__main__":
    try:
        main()
    except common.BenchError as e:
        print(f"xing: {e}", file=sys.stderr)
        sys.exit(1)
