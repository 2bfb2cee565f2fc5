# Range ends and centring (DR-17, DR-31): attempts

Aim, on the schematic with its wire-load estimates, at typ, slow and fast: range_top_ghz (band 0
at fine 63) at least 4.125 GHz and range_bottom_ghz (band 127 at fine 0) at most 3.875 GHz, 25 MHz
of coverage beyond 4.1 and 3.9 GHz; fine_over_coarse at least 1.2 at slow; fine steps within 40 to
150 kHz; band_overlap above 0; as much margin as can be left at the top, which extraction will
lower.  The part dco_tune prints both ends from two segments of its locate runs (band 0 at fine 63
after band 0's fine-32 segment, band 127 at fine 0 after band 127's), about 12 ns of simulated
time more in all.

Figures: typ / slow / fast.  The fixed capacitance of each attempt is in doc/attempts/fixed_cap.md.

## 0. Before: the MOS fixed capacitance on the tank (d5d24da)
DCO probe (tb/dco_tune.py's _tran, five segments; fixed_cap.md): top 4.1859 / 4.2230 / 4.1450 GHz,
bottom 3.7997 / 3.7641 / 3.8223 GHz.  Margins: top 20 MHz (fast), bottom 53 MHz (fast).  The MOS's
-5.2 % / +5.3 % over-offsets cap_cmim at band 0 (slow the highest) and under-offsets it at
band 127, where the coarse bank's cap_cmim dominates (fast the highest).  Rows of the clean-clone
CI run at a34056d: fine_over_coarse 1.282 at slow, fine steps 69.9 to 130.5 kHz, overlap 1.66 MHz
at slow.

## 1. Series form, gate at 0.75 vdd, 25 cells, 200u (commit fc73ee1)
`BENCH_JOBS=1 signoff sim signoff/pll.toml blocks --corner typ,slow,fast -D parts=dco_tune,stress
--samples 0` at fc73ee1:

| | typ | slow | fast |
|---|---|---|---|
| range_top_ghz | 4.1951 (probe) | 4.1960 | 4.1996 |
| range_bottom_ghz | 3.8060 (probe) | 3.7433 | 3.8645 |
| fine_step_min / max (kHz) | 88.7 / 138.6 | 69.9 / 109.1 | 86.7 / 146.3 |
| fine_over_coarse | 2.065 | 1.278 | 2.706 |

Top margin 70 MHz, bottom 10.5 MHz; but fine_step_max at fast 3 % under its row (the MOS's
curvature, doc/failures.md).  The typical ends are the DCO probe's on the same netlist (the run's
own lines were not kept).

## 2. Gate at 0.8 vdd, 23 cells, 205u (chosen, commit 90a82fa)
`BENCH_JOBS=1 signoff sim signoff/pll.toml blocks --corner typ,slow,fast -D
parts=dco_tune,stress,phase_noise --samples 0` at 90a82fa:

| | typ | slow | fast |
|---|---|---|---|
| range_top_ghz (band 0, fine 63) | 4.1897 | 4.1838 | 4.2019 |
| range_bottom_ghz (band 127, fine 0) | 3.8027 | 3.7357 | 3.8665 |
| band_top_ghz / band_bottom_ghz (fine 32) | 4.1860 / 3.8058 | 4.1809 / 3.7377 | 4.1982 / 3.8699 |
| cover_low / cover_high (GHz) | 3.8909 / 4.1085 | 3.8922 / 4.1110 | 3.8918 / 4.1080 |
| band_overlap_min (MHz) | 3.59 | 1.56 | 4.29 |
| fine_step_min / max (kHz) | 83.9 / 131.6 | 68.3 / 105.4 | 81.5 / 139.4 |
| fine_over_coarse | 2.035 | 1.274 | 2.566 |
| coarse_step_max (MHz) | 3.26 | 3.90 | 2.74 |
| bands in use | 69 | 57 | 82 |
| dco_tune CPU (minutes) | 11.11 | 10.62 | 13.13 |

Margins: top 58.8 MHz (slow; 64.7 typ, 76.9 fast), bottom 8.5 MHz (fast; 72 typ, 139 slow).  The
top's spread over corners is 18 MHz (78 MHz before), the bottom's 131 MHz (58 before): the
offset now sits between the two ends.  DR-17 put the extracted core's tank at about 34 fF a node
more than the schematic's estimate: by f = 1/(2 pi sqrt(L C)) (1.44 pF a node at band 0, 1.75 pF
at band 127) about 49 MHz lower at the top, so the top would keep about 10 MHz over 4.125 GHz,
and about 37 MHz lower at the bottom.  fine_over_coarse at slow 1.274 (1.282 before).

The CPU figures are of a shared machine (several benches at once): the same part at d5d24da,
without the two segments, took 12.46 (typ) and 11.74 CPU-minutes (slow) in a run beside this one
(`BENCH_JOBS=1 signoff sim signoff/pll.toml blocks --corner typ,slow -D
parts=dco_tune,phase_noise --samples 0` at d5d24da), and 8.9 (slow) to 11.4 (fast) in the
clean-clone CI run at a34056d; the two segments add 12.4 ns to the 670 (slow) to 812 ns (fast)
of the part's transients, 1.5 to 1.9 %.

Not done: the fixed capacitance moves both ends alike (by the same estimate 14 MHz at the top and
11 MHz at the bottom for 10 fF a node), so it cannot widen the margins at both ends at once; the
bottom's spread over corners is the coarse bank's cap_cmim, which this work leaves as it is.

The core's own bench on the same schematic (`BENCH_JOBS=1 signoff sim signoff/dco_core.toml core
--corner typ,slow,fast` at afbe187, the devices as at 90a82fa): row core_fine_step met, 36 values
from 69.1 (slow) to 131.4 kHz (fast), against 71.7 to 125.4 kHz in the clean-clone CI run at
a34056d; 1.60 to 1.61 CPU-minutes a corner.

## The tail trimmed for the repaired coarse bank
With the coarse bank's ties on each bit's follower and the series fixed capacitance, the tank
swung 11 to 17 % more than before and the fast corner's top band lost its fine step at code 0
(doc/failures.md). Each row below is `BENCH_JOBS=1 signoff sim signoff/pll.toml blocks --corner
fast,slow --samples 0 -D parts=dco_tune` on the tree of d056b52 with MT's fingers changed
(uncommitted; 64 is `... --corner typ,slow,fast ... -D parts=dco_tune,band_switch,stress,
phase_noise` at d056b52). Amplitude: differential peak at the band nearest 4.0 GHz, fine 32.

| MT fingers (tail) | fast: amplitude, fine step least (kHz), range bottom (GHz) | slow: amplitude, fine_over_coarse, fine step least, range top |
|---|---|---|
| 64 (3.2 mA) | 1.281 V, 16.7, 3.8579 | 1.019 V, 1.190, 40.6, 4.1222 |
| 58 (2.9 mA) | 1.195 V, 30.1, 3.8621 | 0.937 V, 1.247, 47.4, 4.1253 |
| 56 (2.8 mA) | 1.164 V, 34.3, 3.8634 | 0.909 V, 1.241, 49.5, 4.1263 |
| 54 (2.7 mA) | 1.133 V, 39.1, 3.8647 | 0.877 V, 1.236, 51.4, 4.1272 |
| 50 (2.5 mA) | 1.070 V, 48.6, 3.8672 | 0.816 V, 1.205, 54.1, 4.1288 |
| 46 (2.3 mA) | 1.003 V, 58.4, 3.8694 | 0.752 V, 1.137, 55.1, 4.1300 |

The fast corner's smallest step (the top band in use, fine 0 to 1) wants less swing, slow's
fine_over_coarse more: 50 fingers (2.5 mA) meets both, with 22 % over the 40 kHz row at fast and
0.4 % over 1.2 at slow, the tightest margin of the tuning rows. The range bottom at fast (3.867 GHz)
keeps 8 MHz under 3.875 GHz, the top at slow (4.129) 4 MHz over 4.125: the 25 MHz aimed beyond
3.9 and 4.1 GHz holds at both ends only by these few MHz, and the corner spread of the bank's
cap_cmim (bottom 3.718 slow, 3.867 fast) sets it.
