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

## Not done
- A second point (18 or 20 cells) was not run: one point with the bench and the probe took the
  time. Near 19 cells one cell moves the bank about 40 fF a node, about 1.1 % (17 bands).
- The slow and fast corners, fine_over_coarse at slow, the stress part and the phase noise.
- What the result asks before the loop can use the drawn core: the holes at the carries of bits
  4 to 6 must be closed in the bank (its small bits' switch-node wiring, or the large bits
  trimmed to the small bits' measured sum) or the fine range widened over the largest carry
  step (9.2 MHz, against 3.7 MHz); with 4.0 GHz at the middle carry, a re-centre by the fixed capacitance alone cannot make
  the core bench pass.
