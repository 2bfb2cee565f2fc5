# Review of the DCO core's layout plan

Held on the plan before it is drawn: the coarse bank as an array of identical unit cells, a bit's
units joined by straps repeated unit to unit, latch and drivers beside the array, then the fixed
capacitance re-centred on the extracted core for 3.875 to 4.125 GHz at every corner. Worked from the
schematic's sizes, the kit under `$PDK_ROOT` (models, Magic extraction tables), layout/README.md,
doc/failures.md, doc/attempts/, the re-centre trial (`git show 1bf5819:doc/attempts/recentre.md`,
layout of 37253aa), and the short runs below. Findings LR-1 to LR-5 in the form of
../shared/design-review.md; severity as in doc/design_review.rst (high: breaks lock; medium: breaks
a binding row or leaves one unmeasured; low: costs a margin).

## Runs
Scratch decks, not in the project: `tb/dco_tune.py`'s `_tran` (the core bench's deck: core, coil,
bias mirror, dco_buf; trap at 4 ps, unwarped) called from a scratch script with a header of the
kit's corner libraries (`mos_tt`/`ss`/`ff`, `cap_typ`/`wcs`/`bcs`, `res_*`) and the corner's vdd,
temperature, coil_q and coil_lscale; one transient of four segments: band 0 and band 127 at fine 32,
band 64 at fine 0 and 63 (0.6 to 1.0 CPU-minutes each, ngspice 45, one thread). Netlists: the
schematic (`make netlist` at 3ec9f7d); the extraction of the layout of 3ec9f7d (`signoff extract
signoff/dco_core.toml dco_core` with `[library] layout = "build/layout/{cell}.gds"`, 19:08 UTC on
2026-12-23, 23 fixed cells) merged by `layout/merge_parallel.py`, as written, and with fine unit
X15's `as`/`ps` set to its drawn 0.1802p/1.74u (LR-1). The extraction as written reads band 0 and
127 at 3.9570 and 3.6703 GHz, the core bench's figures in layout/README.md.

| netlist, corner | band 0, fine 32 (GHz) | band 127, fine 32 (GHz) | band 64: fine range (MHz), a unit (kHz) | mean step (MHz) | fine range / mean step |
|---|---|---|---|---|---|
| schematic, typ | 4.1429 | 3.7955 | 6.199, 98.4 | 2.736 | 2.27 |
| schematic, slow | 4.1259 | 3.7202 | 4.464, 70.9 | 3.195 | 1.40 |
| schematic, fast | 4.1681 | 3.8703 | 5.506, 87.4 | 2.345 | 2.35 |
| extracted as written, typ | 3.9570 | 3.6703 | 3.772, 59.9 | 2.258 | 1.67 |
| extracted as written, slow | 3.9331 | 3.5988 | 2.288, 36.3 | 2.632 | 0.87 |
| extracted, X15 as drawn, typ | 3.9611 | 3.6740 | 5.415, 86.0 | 2.260 | 2.40 |
| extracted, X15 as drawn, slow | 3.9369 | 3.6009 | 3.394, 53.9 | 2.646 | 1.28 |
| extracted, X15 as drawn, fast | 3.9939 | 3.7469 | 5.122, 81.3 | 1.945 | 2.63 |
| the same without CF, slow | 3.9395 | 3.6019 | 3.493, 55.4 | 2.659 | 1.31 |

## Figures used
- Tank node at 4.0 GHz: C = 2 / (w^2 L_diff) = 1.583 pF (L_diff 2.0 nH). The trial at 37253aa (typ):
  mean step 2.60 MHz, so 2 x 1583 fF x 2.6 / 4000 = 2.06 fF a node a band.
- Unit MIM 1.78 um: 5.04 fF at typ (the kit's `cap_cmim` alone, ngspice AC: 4.75 fF of area, 0.28 fF
  of edge at the model's 40 aF/um).
- One unit as a series cell fitted to that step: step = CA^2 / (CA + Cp) = 2.06 fF gives CA + Cp =
  12.3 fF (Cp 7.3 fF: junctions, the switch's sa-sb coupling, wiring, the tie); an off switch node
  swings a = step / CA = 0.41 of its tank node.
- Sensitivities of a bit's step in bands (LSB): wiring to ground on its sa and sb, 1 / (CA + Cp) =
  0.081 LSB a fF; a coupling from the tank to sa and sb (in parallel with CA), dS/dCA = CA (CA + 2
  Cp) / (CA + Cp)^2 = 0.65, 0.32 LSB a fF.
- The kit's Magic extraction tables (`ihp-sg13g2-extract.tech`, aF/um^2 and aF/um): Metal3 area
  12.0, edge to substrate 31.4; Metal5 7.1, 27.5, sidewall 53.1; TopMetal1 over Metal5 42.7, its
  edge over Metal5 65.9. Sheet resistance (typ): TopMetal1 18, TopMetal2 11 mohm/sq.
- MIM mismatch (`capacitors_mod_mismatch.lib`): sigma 1 % / sqrt(area in um^2), 0.56 % a unit.

## LR-1 The extraction writes the tail's Metal1 as a 179 fF junction
Failing case: in the extracted netlist, fine unit X15 (`tail fg11 tail`) carries `as=0.17811n
ps=1.44568m`: 178.1 um^2 and 1445.7 um, exactly the tail node's Metal1 area and perimeter in Magic's
`flat.ext` (resist class 2, metal1: 7124448 and 289136 units of 0.005 um). The other 63 fine units
get `as=0`. The vss node gets the same on X49 (930.5 um^2, its Metal1; harmless there). The pattern
is a device whose source and drain are one node: the shared terminal has no area of its own and
receives a node's class total; the kit's tech file has its ndiff and pdiff resist classes commented
out, which is likely why metal1's total is the one taken (a known family: RTimothyEdwards/magic#237,
areas wrong for a tied source and drain). At the tail's 0.53 V that device reads 180.4 fF against
0.99 fF with `as=0 ps=0` (one `sg13_lv_nmos` 0.53u x 0.53u, source = drain, gate at 0, AC at 2 f0,
typ): 179 fF more on the tail beside its 156 fF of wiring and CF's 100 fF. The runs above: the fine
range of band 64 goes from 3.77 to 5.42 MHz at typ and from 2.29 to 3.39 MHz at slow when X15 has
its drawn area. As written, the slow fine range is 0.87 of the mean step: most pairs of bands leave
a hole between them. The trial's 59 kHz and 3.7 MHz, and the brief's 0.42 LSB, are this artefact's
figures.
Severity: high. On the extracted core at slow most of the axis between bands is out of reach and the
loop holds 4.0 GHz only where it falls inside a band; neither the redraw nor the re-centre can be
judged on it, and a capacitance or fine unit re-sized on it is sized for a tail the chip does not
have.
Fix: in the extraction, which is signoff's and not this project's to change (a `tool:` row in signoff/pending):
a tied source and drain must take the node's diffusion, never its metal. Nothing in the design works
round it; the trial's fine figures stand void until then.
Test: the core bench's fine step on the extracted core at typ, about 86 kHz a unit in band 64 of
today's layout (the run above) rather than 60.

## LR-2 The extracted core's fine range falls short at slow even so
Failing case: with X15 as drawn, the extracted core at slow holds a fine range of 1.28 mean steps
against the schematic's 1.40 in the same deck (the runs above): its fine range falls 14 % beyond
what its lower bands explain (4.464 x (3.755 / 3.908)^3 = 3.96 MHz expected, 3.39 read), its bank's
step 7 % (switch-node wiring). The schematic's row at slow is 1.2032 (the clean-clone run at
7e5ee8b), so its largest step in use is 1.40 / 1.2032 = 1.16 mean steps; the extracted core at the
same proportion gives fine_over_coarse about 1.28 / 1.16 = 1.10, under the row's 1.2, for a bank
that is binary. Removing CF (100 fF off the tail) brings 1.31 (about 1.13): the fixed tail
capacitance is a small part of the loss; the rest (the tail's wiring beyond the estimate, 136 fF,
the fine gate lines, the tail's 22.8 fF to outp and outn) is not split here. At fast the unit reads
81.3 kHz against 87.4 (-7 %) at lower bands: fine_step_min (48.6 kHz on the schematic) keeps its 40
kHz.
Severity: medium (fine_over_coarse at slow; band_overlap follows once a carry is added, LR-3).
Fix: a fine unit about 12 % stronger (MF 0.6u wide in place of 0.53u at L 0.53u, its step about in
proportion to its gate area; fine_step_max at typ, 111.4 kHz on the schematic, has room to 150), or
the tail's extracted wiring brought back toward the 20 fF it was designed with (its 92 fF to vss and
vdd lie along the four fine rows' 0.6 um tail rails beside the vss and vdd rails), then CF sized
again by the Cfixed sweep on the extracted core.
Test: the blocks part dco_tune at slow on the extracted core: fine_over_coarse at least 1.2,
band_overlap_min at least 0; `make cfixed-sweep` on the extracted core at typ and slow.

## LR-3 The bank's budget at a carry is set at slow: 0.07 to 0.19 LSB, 1 to 2 fF on bit 6
Failing case: a hole opens at a carry when its step exceeds the fine range: at slow 1.40 mean steps
on the schematic and 1.28 on the extraction, so a carry may stand 0.40 or 0.28 LSB over the mean
(the brief's 0.42 is typ on LR-1's figure). The MIM's mismatch takes most of it: 0.56 % of a unit, x
0.65 into its step, over two sides, 0.0063 LSB a unit; over the 127 units of the 63/64 carry sigma
0.071, 3 sigma 0.21 LSB, unmeasured (the tuning rows run without mismatch). Left for systematic
errors: 0.19 LSB with LR-2 mended, 0.07 without: 2.3 or 0.9 fF on each of sa6 and sb6 (0.036 or
0.014 fF a unit, 0.7 or 0.3 % of a unit MIM), or a quarter of that as tank-to-switch-node coupling.
The row is tighter still: fine_over_coarse at slow keeps 0.27 % on the schematic and none on the
extraction, so a carry that becomes the largest step in use fails it outright. The plan's parts that
do not repeat unit to unit:
- The strap joining a bit's rows: Metal3 0.3 um over substrate 0.066 fF/um (3.6 + 2 x 31.4 aF), more
  over lower metal. Bit 6 in four rows at a row pitch of about 10 um (assumed: two unit MIMs, MS 5u,
  the small devices): 30 um, 2 fF a side, 0.16 LSB. Bit 5's one join (0.05 LSB) offsets part of it
  at 63/64 and stands alone at 31/32 and 95/96.
- The array's edges: an exposed Metal5 plate edge (about 2.4 um at 27.5 aF/um) is 0.066 fF, 0.0054
  LSB. It cancels at 63/64 only if bit 6 holds as many exposed edges as bits 0 to 5 together (a 4 x
  16 block at one end of an 8 x 16 array: 24 of 48); bit 6 in the middle rows (8 of 48) costs 0.17
  LSB. A dummy tied to vss makes the edge unit's plate face vss (about 0.1 fF at 0.6 um, twice the
  edge fringe), not what an interior unit faces (its own bit's plate, no capacitance): it does not
  mend the edge.
- Boundaries between bits: two bits' Metal5 plates 0.6 um apart couple about 0.1 fF an edge (0.49 um
  of Metal5 at 0.6 um: 28 aF/um of parallel plate, about 40 with fringe). At 63/64 this cancels (the
  two bits are in opposite states in both codes), but a bit's step then depends on its neighbour's
  state: bit 5's step differs by 0.0081 LSB an edge between bit 6 on and off, 0.13 LSB for a bit-5
  row beside a bit-6 row (16 edges), seen between the 31/32 and 95/96 carries and in the model's
  superposition check (model_quick, code 127). A checkerboard common centroid has about 250 such
  edges: about 25 fF between bit 6 and the rest, 2 LSB.
- Tracks that pass other bits' units (cg_k to the drivers beside the array; tpp_k, tpn_k if the
  followers sit outside): a Metal3 track beside a unit's sa strap is 0.1 to 0.2 fF a unit passed;
  bit 3's line past the seven units of bits 0 to 2 in a shared row, 0.7 to 1.4 fF, 0.06 to 0.11 LSB.
  A tank strip over some rows of a bit and not others counts four times as much (0.32 LSB a fF): one
  strip a row of units, none along a bit's first row only.
- A linear MIM gradient g costs 64 g dx at 63/64; with bit 6's centroid 30 um from the rest's, 0.07
  LSB needs g = 0.36 % over 100 um. The kit on this machine gives no gradient figure, so this is a
  break-even, not a case.
Severity: medium (fine_over_coarse and band_overlap at slow through the carries; the bank's mismatch
unmeasured).
Fix: a unit cell whose every side faces the same thing whatever its neighbour: neighbouring units'
plates 2 um or more apart (Metal5 to Metal5 at 2 um about 0.02 fF an edge, so edge and interior
units, same bit or not, differ by about 0.02 fF), or each unit in its own vss frame (about +0.4 fF a
unit, the bank's span -3 %, which LR-4 cannot spare). Every unit carries the same set of tracks
(every cg_k, and tpp_k, tpn_k if shared, through every unit, each unit tapping its own) and one row
pitch of vertical sa and sb strap, joined or not, so a join costs every unit the same. No
checkerboard: row blocks in a symmetric order, for example 6 6 4 5 5 X 6 6 (X: bits 0 to 3 and one
dummy unit), which puts bit 6's centroid at row 4.5 and the rest's at 4.48, so a linear gradient
cancels at 63/64; this order needs the spacing or the frame above, since it gives bit 6 40 of the 48
exposed edges.
Test: the extracted sa_k and sb_k wiring a unit, printed for each bit, equal within 0.014 fF (bit 6
within 0.9 fF of 64 units' share); dco_tune's steps at the carries 15/16, 31/32, 47/48, 63/64 and
95/96 at slow; the 63/64 and 31/32 carries at slow with the kit's MIM mismatch (`cap_wcs_mismatch`),
30 seeded samples, no hole at 3 sigma.

## LR-4 The bank's reach falls short of the corners' spread, and is centred too high
Failing case: on the extraction (X15 as drawn, the runs above) band 0 moves -24.2 MHz at slow and
band 127 +72.9 MHz at fast against typ (the schematic: -17.0 and +74.8: the drawn wiring, which no
corner moves, shifts DR-31's balance at the top). Taken to the ends at about 4.15 and 3.80 GHz (in
proportion to f), holding 3.875 to 4.125 GHz at every corner asks the typical reach to run from
3.800 to 4.150 GHz, 350 MHz centred on 3.975. The trial at 37253aa reached 3.8434 to 4.1737 at fine
32, about 3.842 to 4.175 at the range ends: 333 MHz, 17 MHz short, and centred on 4.009 GHz, so its
bottom at fast lands near 3.918 GHz, over the cover_low row's 3.9. Two more:
- The extracted wiring is written as plain capacitors (`Cw...`, 1369 of them; outp to vss 64.5 fF),
  which the cap corner does not move, where the kit's corner moves wiring (cparasitic) by +-10 %
  with the MIM. On 146 fF a tank node that is 14.6 fF: 20 MHz at the top at slow, 17 MHz at the
  bottom at fast; the schematic's 40 fF estimate held 4 fF of it, so about 15 and 12 MHz are left
  out of every extracted run: 377 MHz needed for the 25 MHz aim, and the cover rows themselves (3.9
  and 4.1 GHz) keep 6 MHz of the trial's 333.
- The unit's own switch-node wiring sets the span: +1 fF a unit (CA + Cp 12.3 to 13.3 fF) costs 7.5
  %, 25 MHz, so the redraw must not add wiring to the units of bits 5 and 6 (1.6 to 1.8 fF a unit
  now, without the couplings across the MIM and the tie).
Severity: medium (cover_low at fast with the trial's centring; the wiring's corner unmeasured).
Fix: re-centre on about 3.975 GHz at typ, not 4.0 (which also moves 4.0 GHz off the 63/64 carry, to
about band 54, 16 MHz from the 47/48 carry); widen the bank's span by 5 % (350 / 333; 13 % for 377)
with the fine range raised in the same ratio so that fine_over_coarse holds (LR-2's unit): for
example a 1.81 um unit MIM (1.86 um for 13 %; the step grows 1.59 times as fast as CA), and the
unit's switch-node wiring held at today's bits 5 and 6. Until the extraction moves its wiring with
the cap corner (a `tool:` row in signoff/pending: the command does not serve this), hold 15 MHz more at the top
and 12 MHz more at the bottom than the extracted runs show.
Test: dco_tune at typ, slow and fast on the extracted, re-centred core: range_top_ghz at least 4.14
at slow and range_bottom_ghz at most 3.863 at fast (the aim's 4.125 and 3.875 with the wiring's
corner held), printed with their margins.

## LR-5 The tank's series resistance is not in a capacitance-only extraction
Failing case: as drawn today (and kept by an array fed from one bus), band CB's TopMetal1 strip
(outn), 1.8 um wide, runs from the right bus across the 143 um bank to bit 6 at its left, about 115
to 155 um: 1.15 to 1.55 ohm at 18 mohm/sq, where outp's strip meets bit 6 a few um from its bus. In
series with bit 6's 64 unit MIMs (322 fF a side) it loads outn by w^2 C^2 R = 9e-5 S, 2.3 % of the
coil's 4.0e-3 S a side at Q 10 (slow); the TopMetal2 buses (4 um at 11 mohm/sq, 60 to 90 um from the
ports to the bank and CSP: about 0.15 to 0.2 ohm in series with about 1.2 pF) add about 2.7 %. About
4 % of Q in all, about 0.35 dB of phase noise and of start-up margin at slow, unequal between outp
and outn, and not simulated (the tool notes: extract capacitance only). The phase-noise row keeps 7
dB (-115.4 against -108 dBc/Hz at slow).
Severity: low.
Fix: feed each MIM band at its middle, mirrored for outp and outn, so both sides see the same
resistance and the longest run is halved (a quarter of the resistance).
Test: the phase-noise part with the strips' and buses' resistance (drawn widths, the kit's sheet
resistance) in series with each band in the deck, against without.

## Smaller points
- layout/README.md takes a unit MIM as 6.1 fF (1.35 fF of edge); the kit's model gives 5.04 fF (0.28
  fF of edge), so its "of the MIM" column is 21 % low (bit 6 35 %, bit 0 171 %).
- layout/README.md holds that the couplings across the MIM and across the tie do not change a bit's
  step. Across the MIM they add to CA (0.32 LSB a fF, above). Across the tie: the steps give an off
  switch node a swing of 0.41 (trial) to 0.43 (schematic) of its tank node, not the "about 0.8" of
  doc/coarse_bank.md, while tpp follows the tank node through a source follower; the tie's two ends
  do not swing together, so an sa-tpp coupling moves the step too. Both must repeat unit to unit.
- The extraction also drops the source junction of the other 63 fine units (`as=0`, about 0.2 fF
  each, 13 fF on the tail): part of LR-1's fix.

## Considered and left
- tpp and tpn: a unit's follower (0.3u at about 3 uA, gm near 90 uS) into about 1 fF puts the tie
  node's pole near 14 GHz; 2 fF of fixed route on bit 0's tpp would bring it near 5 GHz. Its effect
  on bit 0's off capacitance was not bounded here; followers in every unit, or tpp strapped like sa,
  avoid the question.
- Substrate loss under the tank wiring (64 fF a node to vss): not bounded here.

