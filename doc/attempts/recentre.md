# Re-centre of the drawn DCO core at typ: attempts

Aim: on the extracted core (signoff/dco_core.toml with its layout key on the drawn GDS), at typ,
4.0 GHz near the middle of the bank's reach at fine 32 (band 0 to band 127), by less fixed tank
capacitance: the m of CSP/CSN (cap_cmim 10u x 10u) and, in proportion, the W of MCP/MCN (NMOS
x 0.5u, fingers of 5.125u), which keeps the series divider of the swing and so the MOS's gate
voltages of the rating (DR-31). Later, at every corner: 3.875 to 4.125 GHz held (25 MHz beyond
3.9 and 4.1 GHz) and fine_over_coarse at least 1.2 at slow.

Not re-run here: the stress part (the divider is kept, not measured again), the phase noise, the
loop, the blocks bench's dco_tune part, and the slow and fast corners.

Each point: `make netlist`, `make layout` (layout/dco_core.tcl, its NCS and NGC), `signoff extract
signoff/dco_core.toml dco_core` (LVS), `BENCH_JOBS=2 signoff sim signoff/dco_core.toml core
--corner typ`. Tank wiring: the sum of each node's extracted capacitors.

## 0. Before: 23 cells, 205u in 40 fingers (commit a28d3d6; layout/README.md)
Tank wiring outp 150.2, outn 153.1 fF. Band 0 3.9570, band 127 3.6703 GHz at fine 32 (the
schematic 3.79 to 4.18). 4.0 GHz beyond band 0: the core bench stopped after its locate run.

Estimate for the next point: with L_diff 2.0 nH, band 0 and band 127 read 1.618 and 1.881 pF a
node, a bank span of 0.263 pF; 4.0 GHz at the mean of the two ends asks 158 fF a node less, and
the series pair's 922 fF at 23 cells (doc/attempts/fixed_cap.md, section 6) gives 40 fF a cell:
19 cells (160 fF less), predicted band 0 4.174 and band 127 3.841 GHz.

## 1. 19 cells, 169.125u in 33 fingers (commit 37253aa)
- Drawn: 19 MIMs a side in three columns (7 rows), the M5 plate 7 rows high, MCP/MCN 33 fingers of
  5.125u (W 169.125u against 205 x 19/23 = 169.35u: 0.13 % under).
- LVS: the circuits match uniquely (405 devices after merging). Extracted: 1369 wiring capacitors.
- Tank wiring: outp 146.1 fF (vss 63.4, cfp 28.5, sa6 9.6, tail 8.0, outn 7.7), outn 149.0 fF
  (vss 63.2, cfn 28.5, tail 14.8, sb6 9.6); tail unchanged, 155.9 fF. The cfp-outp fringe fell
  with the cells (31.5 to 28.5 fF).
- Core bench at typ: FAILED at 4.0 GHz. Its locate run chose band 102 for 3.9 GHz, band 62 for
  4.0 GHz and band 25 for 4.1 GHz; band 102 held 3.9 GHz, then "band 62 reaches 4.0041 to 4.0077
  GHz: it does not hold 4.000 GHz", so no fine step was printed and band 25 was not judged
  (17.9 minutes of wall time at two jobs, 24.6 CPU-minutes with the locate run).
- Development probe of the same extraction at typ (uncommitted: tb/dco_tune.py's _tran on the
  core bench's deck of that run, its 4 ps step, unwarped as the bench does; two runs of four
  segments at two jobs, 14.8 CPU-minutes):

  | band | fine 0 (GHz) | fine 32 (GHz) | fine 63 (GHz) |
  |---|---|---|---|
  | 0 | | 4.1737 | |
  | 61 | 4.0064 | | 4.0101 |
  | 62 (bench) | 4.0041 | | 4.0077 |
  | 63 | 4.0022 | | 4.0060 |
  | 64 | 3.9931 | | 3.9968 |
  | 127 | | 3.8434 | |

  Band 0 and band 127 at fine 32 are 4.1737 and 3.8434 GHz, as estimated (4.174, 3.841): the
  range's arithmetic middle is 4.0086 GHz, its geometric 4.0052, so 4.0 GHz now lies near the
  middle, at band 63 to 64. The mean step is 2.60 MHz a band; from band 61 to 63, 2.1 MHz.
  A band's fine range is 3.7 MHz (fine step 58.7 to 59.2 kHz a unit in bands 61, 63, 64, within
  40 to 150 kHz).
- But the bank has a hole at its middle carry: band 64's top (3.9968 GHz) lies 5.4 MHz under band
  63's bottom (4.0022 GHz); the step from band 63 to band 64 is 9.2 MHz, 3.5 mean steps, against
  a fine range of 3.7 MHz. 3.9968 to 4.0022 GHz is reached by no code, and 4.0 GHz lies in it.
  The extracted bank is not binary: bits 0 to 5 together switch less than bit 6, consistent with
  the switch-node wiring of layout/README.md (60 to 141 % of the MIM on bits 0 to 2, 29 to 43 %
  on bits 3 to 6), which lowers a small bit's on/off step more than a large one's. The core
  bench's quadratic of 1/f^2 through bands 0, 64 and 127 puts band 62 at 4.0 GHz for the same
  reason; the sweep found its fine 32 about 6 MHz above 4.0 GHz.

- A second probe of the same extraction (two runs of three segments, 13.9 CPU-minutes) finds
  holes at the carries of bits 4 and 5 too (the lower band's top at fine 63, the upper band's
  bottom at fine 0):

  | carry | band b+1, fine 63 (GHz) | band b, fine 0 (GHz) | hole (MHz) |
  |---|---|---|---|
  | 31/32 (bit 5) | 4.0843 | 4.0889 | 4.6 |
  | 47/48 (bit 4) | 4.0414 | 4.0440 | 2.6 |
  | 63/64 (bit 6) | 3.9968 | 4.0022 | 5.4 |
  | 95/96 (bit 5) | 3.9158 | 3.9189 | 3.1 |

  So the extracted bank does not cover its reach without gaps at typ. 3.9 GHz was held by band
  102; 4.1 GHz lies between the 15/16 and 31/32 carries (band 25 was swept but not judged, the
  bench stopping at 4.0 GHz); 4.0 GHz is reached by no code.
- DRC of this GDS: the kit's KLayout deck (`run_drc.py --no_density`), no violation.

## 5. 8 cells with the tail mended (commit 2e3be16: d08f1ef's bank, the tail of 6d5c732, d5e01a9's extraction fix)
The same bank and fixed capacitance; the tail's wiring 110.8 fF and CF 2.44 um (doc/attempts/
tail_wiring.md), and the extraction's false tail junction (179 fF, LR-1) set to 0 by
layout/merge_parallel.py. `make extract`, then `BENCH_JOBS=2 signoff sim signoff/pll.toml blocks
--corner C --samples 0 -D parts=dco_tune` at typ, slow and fast at once:

| | typ | slow | fast |
|---|---|---|---|
| range_bottom / range_top (GHz) | 3.8560 / 4.1317 | 3.7662 / 4.1017 | 3.9403 / 4.1574 |
| cover_low / cover_high (GHz) | 3.8923 / 4.1102 | 3.8918 / 4.1017 | 3.9403 / 4.1105 |
| band_overlap_min (MHz) | 3.88 | 1.29 | 4.78 |
| fine_over_coarse | 2.41 | 1.278 | 3.50 |
| fine step min / max (kHz) | 50.2 / 152.5 | 43.3 / 98.9 | 61.2 / 141.4 |
| coarse_step_max (MHz) | 2.41 | 3.04 | 1.80 |
| bands in use | 98 | 74 | 101 |

The tail's repair brings the fine range back (slow fine_over_coarse 0.97 to 1.278, fine step at
slow 32.8 to 43.3 kHz) and lifts the range by about 15 MHz. Met: band_overlap and
fine_over_coarse at every corner, cover_high at slow by 1.7 MHz. Missed: cover_low at fast
(3.9403 GHz, the bank's bottom: 3.9 GHz is not reached) and fine_step_max at typ (152.5 kHz, the
top band in use, against at most 150); the 25 MHz aim of DR-17 at slow (top) and fast (bottom).
The span at fast is 217 MHz against 336 at slow: the bank's MIMs move with the cap corner and the
8 cells' MOS no longer offsets it.

## Not done at point 1
- A second point (18 or 20 cells) was not run: one point with the bench and the probe took the
  time. Near 19 cells one cell moves the bank about 40 fF a node, about 1.1 % (17 bands).
- The slow and fast corners, fine_over_coarse at slow, the stress part and the phase noise.
- What the result asks before the loop can use the drawn core: the holes at the carries of bits
  4 to 6 must be closed in the bank (its small bits' switch-node wiring, or the large bits
  trimmed to the small bits' measured sum) or the fine range widened over the largest carry
  step (9.2 MHz, against 3.7 MHz); with 4.0 GHz at the middle carry, a re-centre by the fixed capacitance alone cannot make
  the core bench pass.

## 2. The bank redrawn from identical unit cells (layout/dco_core.tcl)
The holes of point 1 came from the bank's drawing, so the bank was redrawn before a second point:
127 unit cells (bit k: 2^k units) and an empty end slot, 16 a row in 8 rows, each unit one of
every bank device (CA, CB, MS, MA, MB, MUA, MUB, MVFP, MVFN, MVSP, MVSN) drawn by one procedure
(`cunit`); latch and drivers in bit columns below the array (layout/README.md). The fixed
capacitance at 23 cells (the tree's, 37253aa's 19 not taken). Each figure: `make netlist`, `make
layout`, `signoff extract` (LVS match), the merged netlist (layout/merge_parallel.py), and
`BENCH_JOBS=4 or 5 signoff sim signoff/pll.toml blocks --corner typ -D parts=dco_tune` with
signoff/pll.toml's dco_core [[cell]] on that netlist (uncommitted key, see below).

| draw | sa, sb a unit (fF, without outp/outn, tpp/tpn) | outp, outn (fF) | band 0, band 127 at fine 32 (GHz) |
|---|---|---|---|
| a28d3d6 (multi-finger rows), 23 cells | 1.6 to 8.2 (bits 6 to 0) | 150, 153 | 3.957, 3.670 |
| units of three rows, 8 x 21.6 um, per-unit jumpers (uncommitted) | 6.2 to 6.4, 6.7 to 6.9 | 377, 627 | not run |
| the same, sa/sb jumpers only a unit (commit f9b86b4) | 3.9 to 4.2, 5.4 to 5.7 | 347, 372 | 3.642, 3.478 |
| units of two rows, 10 x 16 um (d08f1ef's bank) | 2.9 to 3.0, 3.8 to 3.95 | 521, 459 | 3.454, 3.292 |

The first two draws were not run past the locate step (the dco_tune part stops when no band lies
near 3.9 to 4.1 GHz); the per-unit wiring is now the same for every bit (within 0.2 fF), so the
steps are binary, but the range at fine 32 is 4.9 % (band 0 over band 127) against 7.8 % of the
multi-finger drawing and 10 % of the schematic: each unit has its own full source and drain
diffusions (as the schematic's m = 2^k devices have: ad = 1.7p for MS's 5u) and a few fF of its
own wiring, where the multi-finger devices of the large bits shared both.

## 3. 7 cells, 61.5u in 12 fingers (uncommitted: d08f1ef's bank, 7 cells)
Estimate from section 2 (0.64 pF a node less for 4.0 GHz at the middle, 40 fF a cell): 16 cells
off. Measured at typ: band 0 4.1757, band 127 3.9016 GHz at fine 32 (range_top 4.1791,
range_bottom 3.8994): 42 fF a cell. dco_tune at typ (23.4 CPU-minutes): band_overlap_min 2.875 MHz,
fine_over_coarse 2.04, coarse_step_max 2.36 MHz, fine steps 61.8 to 110.8 kHz; every carry in
use overlaps (bands 30 to 127):

| carry | step (MHz) | of the mean step | overlap (MHz) |
|---|---|---|---|
| 31/32 | 1.739 | 0.83 | 4.098 |
| 47/48 | 2.302 | 1.10 | 3.354 |
| 63/64 | 0.799 | 0.38 | 4.682 |
| 79/80 | 2.153 | 1.03 | 3.156 |
| 95/96 | 1.495 | 0.72 | 3.646 |
| 111/112 | 2.026 | 0.97 | 2.951 |

Mean step 2.090 MHz, a band's fine range 5.33 MHz. The carries of bits 6 and 5 step less than
the mean (their rows' joins add wiring to the large bits only); no hole. The range's bottom
(3.8994) lies above 3.875 GHz.

## 4. 8 cells, 71.75u in 14 fingers (commit d08f1ef)
W 71.75u against 205 x 8/23 = 71.30u (+0.6 %). One cell more, to move the bottom under 3.875 GHz.
`BENCH_JOBS=5 signoff sim signoff/pll.toml blocks --corner C -D parts=dco_tune` for C = typ, slow,
fast at d08f1ef (signoff/pll.toml's [library] with `layout = ""` and a [[cell]] dco_core with
`layout` on the GDS of `make layout` and `extracted` on its merged extraction; not committed):

| | typ | slow | fast |
|---|---|---|---|
| range_top_ghz (band 0, fine 63) | 4.1161 | 4.0907 | 4.1443 |
| range_bottom_ghz (band 127, fine 0) | 3.8480 | 3.7613 | 3.9330 |
| band_top_ghz, band_bottom_ghz (fine 32) | 4.1128, 3.8502 | 4.0889, 3.7626 | 4.1407, 3.9353 |
| cover_low_ghz, cover_high_ghz | 3.8935, 4.1067 | 3.8931, 4.0907 | 3.9330, 4.1073 |
| band_overlap_min_mhz | 3.04 | 0.217 | 3.61 |
| fine_over_coarse | 2.09 | 0.97 | 2.87 |
| coarse_step_max_mhz | 2.40 | 3.01 | 1.79 |
| fine_step_min/max_khz | 63.9 / 113.8 | 32.8 / 54.8 | 64.4 / 123.3 |
| CPU-minutes | 19.8 | 17.3 | 24.9 |

Carries, from each run's dco_tune/bands.csv (step = mean of the fine-0 and fine-63
steps; overlap = the lower band's top against the upper band's bottom), in mean steps and MHz:

| carry | typ step, overlap | slow step, overlap | fast step, overlap |
|---|---|---|---|
| 15/16 | 1.12, 3.55 | 1.10, 0.217 | not in use |
| 31/32 | 0.78, 4.09 | 0.79, 0.970 | 0.72, 5.02 |
| 47/48 | 1.05, 3.36 | 1.03, 0.251 | 1.03, 4.31 |
| 63/64 | 0.36, 4.63 | 0.41, 1.85 | 0.29, 5.30 |
| 79/80 | 0.98, 3.17 | not in use | 0.98, 4.01 |
| 95/96 | 0.68, 3.64 | not in use | 0.65, 4.37 |

Mean steps 2.098 (typ), 2.701 (slow), 1.590 MHz (fast); a band's fine range 5.50, 3.09, 5.66 MHz.
The bank has no hole at any corner: every carry steps less than a band's fine range, the largest
(15/16 at slow, 1.10 mean steps) leaving 0.22 MHz. But the reach fails: at typ the top is 8.9 MHz
short of 4.125 GHz; at slow the whole range falls (top 4.0907: 4.1 GHz not covered) and the fine
range with it (fine_over_coarse 0.97, fine steps under 40 kHz); at fast it rises and narrows
(bottom 3.9330: 3.9 GHz not covered). At 7 cells (section 3) the top is held at typ but not the
bottom; one cell (7 to 8) moved the top 63 MHz and the bottom 51 MHz down.

## Not done
- The reach at every corner. What it would need, from sections 2 to 4: the corner spread of the
  schematic (range_bottom 3.7357 to 3.8665, range_top 4.1838 to 4.2019 over slow to fast,
  doc/attempts/range_ends.md) came with 23 cells and MCP 205u, whose MOS moves against cap_cmim;
  at 8 cells the range moves 87 MHz down at slow and 85 MHz up at fast at the bottom. Both ends
  at every corner need the bank's span at typ about 90 MHz wider (about 360 against 268 MHz) or
  the fixed capacitance's compensation back, that is, tank wiring small enough to keep about 19
  to 23 cells: the unit bank's tank wiring (434 to 496 fF a node against 150) is mostly its 16
  TopMetal1 strips (outp and outn of a row 1.8 um apart, 109 fF between them) and 254 follower
  risers; rows drawn in mirrored pairs that share one strip of each tank net would halve the
  strips and part them, and a switch of two 2.5u fingers sharing its sb diffusion, with the
  sa/sb segments on one y, would cut the 3 to 4 fF a unit. fine_over_coarse at slow (0.97) and
  the fine step at slow (32.8 kHz) follow the fixed capacitance too.
- The core bench (`signoff sim signoff/dco_core.toml core`), the stress part (the divider is kept
  in proportion, not measured again), the phase noise and the loop on this extraction.
