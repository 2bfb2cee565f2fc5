# Review of the DCO core's layout plan

Held on the plan before it is drawn: the coarse bank as an array of identical unit cells, a bit's
units joined by straps repeated unit to unit, latch and drivers beside the array, then the fixed
capacitance re-centred on the extracted core for 3.875 to 4.125 GHz at every corner. Worked by hand
from the schematic's sizes, the kit under `$PDK_ROOT` (models, Magic extraction tables), the
figures of layout/README.md, doc/failures.md, doc/attempts/ and doc/cfixed_sweep.csv, the re-centre
trial (`git show 1bf5819:doc/attempts/recentre.md`, layout of 37253aa), and two small ngspice
decks. Findings LR-1 to LR-5, in the form of ../shared/design-review.md; severity as in
doc/design_review.rst (high: breaks lock; medium: breaks a binding row or leaves one unmeasured;
low: costs a margin).

## Figures used

- Tank node at 4.0 GHz: C = 2 / (w^2 L_diff) = 1.583 pF (L_diff 2.0 nH).
- Trial at 37253aa, typ: mean step 2.60 MHz a band, so 2 x 1583 fF x 2.6 / 4000 = 2.06 fF a node
  a band; fine step 59 kHz, fine range 3.7 MHz.
- Unit MIM 1.78 um: 5.04 fF at typ (ngspice 45, the kit's `cap_cmim` alone, AC at 4 GHz: 4.75 fF
  of area, 0.28 fF of edge at the model's 40 aF/um).
- One unit as a series cell fitted to that step: step = CA^2 / (CA + Cp) = 2.06 fF gives
  CA + Cp = 12.3 fF (Cp 7.3 fF: junctions, the switch's sa-sb coupling, wiring, the tie). An off
  switch node swings a = step / CA = 0.41 of its tank node.
- Sensitivities of a bit's step, in bands (LSB): wiring to ground on its sa and sb, 1 / (CA + Cp)
  = 0.081 LSB a fF; a coupling from the tank to sa and sb (in parallel with CA), dS/dCA = CA (CA +
  2 Cp) / (CA + Cp)^2 = 0.65, that is 0.32 LSB a fF.
- The kit's Magic extraction tables (`ihp-sg13g2-extract.tech`, aF/um^2 and aF/um): Metal3 area
  12.0, edge to substrate 31.4; Metal5 7.1, 27.5, sidewall 53.1; TopMetal1 over Metal5 42.7, its
  edge over Metal5 65.9. Sheet resistance (typ): TopMetal1 18, TopMetal2 11 mohm/sq.
- MIM mismatch (`capacitors_mod_mismatch.lib`): sigma 1 % / sqrt(area in um^2), 0.56 % a unit.

## LR-1 The extraction writes the tail's Metal1 as a 179 fF junction
Failing case: in the extracted netlist of the layout of 3ec9f7d (`signoff extract
signoff/dco_core.toml dco_core` with `[library] layout = "build/layout/{cell}.gds"`, a working copy
of that tree, 19:08 UTC on 2026-12-23), fine unit X15 (`tail fg11 tail`) carries `as=0.17811n
ps=1.44568m`: 178.1 um^2 and 1445.7 um, exactly the tail node's Metal1 area and perimeter in
Magic's `flat.ext` (resist class 2, metal1: 7124448 and 289136 units of 0.005 um). The other 63
fine units get `as=0` (their own 0.18 um^2 dropped). The vss node gets the same on X49 (930.5 um^2,
its Metal1; harmless on vss). The pattern is a device whose source and drain are one node: its
shared terminal has no area of its own and receives a class total, and the kit's tech file has
the ndiff and pdiff classes commented out (a known family of errors: RTimothyEdwards/magic#237,
areas wrong for tied source and drain). At the tail's 0.53 V (ngspice 45, typ, one
`sg13_lv_nmos` 0.53u x 0.53u with source = drain, gate at 0, AC at 2 f0) that device reads 180.4 fF
against 0.99 fF with `as=0 ps=0`: 179 fF more on the tail, beside its 156 fF of wiring and CF's
100 fF. The tail then holds about 189.5 + 100 + 136 + 179 = 605 fF, the Cfixed sweep's 0.4 pF point
(doc/cfixed_sweep.csv: tail_c0 589 fF there), whose typical fine gain, 57.9 kHz, is the 59 kHz the
trial measured. At slow that point reads 2.20 MHz of fine range against 4.59 at 0.1 pF: the
schematic's fine_over_coarse of 1.203 becomes about 0.58. The brief's 0.42 LSB (3.7 MHz of fine
range less 2.6 MHz of step) is this artefact's figure.
Severity: high. On the extracted core at slow the fine range is about half the step, so every band
has a hole, half the axis is out of reach and the loop holds 4.0 GHz only where it falls inside a
band; the redraw and the re-centre cannot be judged on it, and a fixed capacitance or fine unit
re-sized on it is sized for a tail the chip does not have.
Fix: in the extraction, which is signoff's and not this project's to change (reported to the
lead): a tied source and drain must take the node's diffusion, never its metal. Nothing in the
design works round it; the trial's fine-step figures stand void until then.
Test: the core bench's fine step on the extracted core, about 88 kHz at typ once the area is right
(LR-2), against 59; the tail's capacitance of the extracted core (AC at the tail, bias on) against
its devices plus its wiring.

## LR-2 The tail's real wiring takes the fine range under the step at slow
Failing case: without LR-1 the extracted tail still carries 155.9 fF of wiring (vss 61.1, vdd 31.2,
outn 14.8, outp 8.0; layout/README.md; the same at 37253aa) where the schematic and the Cfixed
sweep put 20 fF. Its total, 189.5 + 100 + 136 = 425 fF, is the sweep's Cfixed of 0.236 pF, past its
optimum of 0.1. From the sweep (commit 2e00713, an older tank: its ratios only): slow fine range
4.59 MHz at 0.1 pF, 4.05 at 0.2, 2.20 at 0.4, so 3.72 at 0.236 (x 0.81); typical fine gain 107.5 to
87.7 kHz (x 0.82). On the schematic's rows (the clean-clone run at 7e5ee8b): fine_over_coarse at
slow 1.203 becomes about 0.98 (row: at least 1.2); fine_step_min at fast 48.6 kHz about 40 (row:
at least 40; core_fine_step the same). Under 1 the fine range no longer spans the largest steps in
use at slow (band_overlap under 0 at the top bands in use) and the 4.0 GHz carries keep nothing for
LR-3's mismatch. CF removed alone leaves 325 fF (the sweep's 0.136 pF): 4.40 MHz at slow,
fine_over_coarse about 1.15, still under.
Severity: high (fine_over_coarse and band_overlap fail at slow; with the bank's mismatch a die at
slow can find 4.0 GHz in a hole).
Fix: bring the tail back to the sweep's optimum, CF plus the tail's wiring about 120 fF: CF
removed and the wiring under about 120 fF (its 92 fF to vss and vdd lie along the four fine rows'
0.6 um tail rails beside the vss and vdd rails: spaced 1 um or more, narrower, or the units in two
rows of 32); or raise the fine unit's step by the ratio lost (MF about 0.65u wide in place of
0.53u, +22 %; fine_step_max at typ, 111.4 kHz on the schematic, has room to 150). Then size CF by
the sweep on the extracted core.
Test: `make cfixed-sweep` on the extracted core at typ and slow; the blocks part dco_tune on the
extracted core at slow and fast: fine_over_coarse at least 1.2, band_overlap_min at least 0,
fine_step_min at least 40 kHz; core_fine_step at fast.

## LR-3 The bank's budget at a carry is set at slow: about 0.09 LSB, 1.1 fF on bit 6
Failing case: with LR-2 mended the fine range at slow is the schematic's, fine_over_coarse 1.2032,
0.27 % over its row. The row: a carry at f_c may exceed the regular step there by (f_top / f_c)^3
- 1 before it is the largest step in use (f_top about 4.105 GHz at slow, step ~ f^3): 8 % (0.08
LSB) at 4.0 GHz, 2 % at 4.08 GHz. Lock: the fine range is about 1.20 x 1.08 = 1.30 regular steps
at 4.0 GHz, so a carry 0.30 LSB too large opens a hole. The MIM's mismatch takes most of that:
0.56 % of a unit, x 0.65 into its step, over two sides: 0.0063 LSB a unit; over the 127 units of
the 63/64 carry sigma 0.071, 3 sigma 0.21 LSB. The tuning rows run without mismatch, so this part
goes unmeasured. 0.09 LSB is left for systematic errors: 1.1 fF on each of sa6 and sb6 (0.017 fF
a unit, 0.3 % of a unit MIM, about 1 % of today's 1.6 to 1.9 fF a unit of switch-node wiring), or
0.28 fF of tank-to-switch-node coupling. The plan's parts that do not repeat unit to unit:
- The strap joining a bit's rows: Metal3 0.3 um over substrate 0.066 fF/um (3.6 + 2 x 31.4 aF),
  more over lower metal. Bit 6 in four rows at a row pitch of about 10 um (assumed: two unit MIMs,
  MS 5u, the small devices): 30 um, 2 fF a side, 0.16 LSB. Bit 5's one join (0.05 LSB) offsets part
  of it at 63/64 and stands alone at 31/32 and 95/96.
- The array's edges: an exposed Metal5 plate edge (about 2.4 um at 27.5 aF/um) is 0.066 fF,
  0.0054 LSB. It cancels at 63/64 only if bit 6 holds as many exposed edges as bits 0 to 5 together
  (a 4 x 16 block at one end of an 8 x 16 array: 24 of 48); bit 6 in the middle rows (8 of 48)
  costs 0.17 LSB. A dummy tied to vss makes the edge unit's plate face vss (about 0.1 fF at 0.6 um,
  twice the edge
  fringe), not what an interior unit faces (its own bit's plate, no capacitance): it does not
  mend the edge.
- Boundaries between bits: two bits' Metal5 plates 0.6 um apart couple about 0.1 fF an edge
  (0.49 um of Metal5 at 0.6 um: 28 aF/um of parallel plate, about 40 with fringe). At 63/64 this
  cancels (the two bits are in opposite states in both codes), but it makes a bit's step depend on
  its neighbour's state: bit 5's step differs by 0.0081 LSB an edge between bit 6 on and off, 0.13
  LSB for a bit-5 row beside a bit-6 row (16 edges), seen between the 31/32 and 95/96 carries and
  in the model's superposition check (model_quick, code 127). A checkerboard common centroid has
  about 250 such edges: about 25 fF between bit 6 and the rest, over 1 LSB.
- Tracks that pass other bits' units (cg_k to drivers beside the array; tpp_k, tpn_k if the
  followers sit outside): a Metal3 track beside a unit's sa strap is 0.1 to 0.2 fF a unit passed;
  bit 3's line past the seven units of bits 0 to 2 in a shared row, 0.7 to 1.4 fF, 0.06 to 0.11
  LSB. A tank strip that crosses some rows of a bit and not others counts four times as much
  (0.32 LSB a fF): one strip a row of units, none along a bit's first row only.
- A linear MIM gradient g costs 64 g dx at 63/64; with bit 6's centroid 30 um from the rest's,
  0.09 LSB needs g = 0.47 % over 100 um. The kit on this machine gives no gradient figure, so this
  is a break-even, not a case.
Severity: medium (fine_over_coarse and band_overlap at slow through the carries; the bank's
mismatch unmeasured).
Fix: a unit cell whose every side faces the same thing whatever its neighbour: neighbouring units'
plates 2 um or more apart (Metal5 to Metal5 at 2 um about 0.02 fF an edge, so edge and interior
units, same bit or not, differ by about 0.02 fF), or each unit in its own vss frame (about +0.4 fF
a unit, the bank's span -3 %, which LR-4 cannot spare). Every unit carries the same set of tracks
(every cg_k, and tpp_k, tpn_k if shared, through every unit, each unit tapping its own) and one
row pitch of vertical sa and sb strap, joined or not, so a join costs every unit the same. No
checkerboard: row blocks in a symmetric order, for example 6 6 4 5 5 X 6 6 (X: bits 0 to 3 and
one dummy unit), which puts bit 6's centroid at row 4.5 and the rest's at 4.48, so a linear
gradient cancels at 63/64; this order needs the spacing or the frame above, since it leaves 40 of
the 48 exposed edges to bit 6.
Test: the extracted sa_k and sb_k wiring a unit, printed for each bit, equal within 0.017 fF (bit 6
within 1.1 fF of 64 units' share); dco_tune's steps at the carries 15/16, 31/32, 47/48, 63/64 and
95/96 at slow; the 63/64 and 31/32 carries at slow with the kit's MIM mismatch (`cap_wcs_mismatch`),
30 seeded samples, no hole at 3 sigma.

## LR-4 The reach is only just enough, and must be centred near 3.97 GHz
Failing case: on the schematic the range ends move with the corner by -6 MHz at the top (slow
against typ) and +64 MHz at the bottom (fast: cap_cmim -10 % where the bank dominates): range_top
4.1974 / 4.1908 / 4.2099 and range_bottom 3.8084 / 3.7402 / 3.8731 GHz, typ / slow / fast
(doc/attempts/fixed_cap.md, commit 1d0e992). For 3.875 to 4.125 GHz at every corner the typical
reach must run from at most 3.811 to at least 4.131 GHz: 320 MHz, centred on 3.971 GHz. The trial
at 37253aa reached 3.8434 to 4.1737 GHz at fine 32, about 3.842 to 4.175 at the range ends: 333
MHz, 13 MHz to spare, but centred on 4.009 GHz, so its bottom at fast comes near 3.906 GHz, over
3.875 and over the cover_low row (3.9). Two more costs:
- The extracted wiring is written as plain capacitors (`Cw...`, 1369 of them; outp to vss 64.5 fF),
  which the cap corner does not move, where the kit's corner moves wiring (cparasitic) by +-10 %
  with the MIM. On 146 fF a tank node that is 14.6 fF: 20 MHz at the top at slow, 17 MHz at the
  bottom at fast. The schematic's shifts above held 4 fF of it (its 40 fF estimate), so about 15
  and 12 MHz are left out of every extracted run: 347 MHz needed, 14 MHz more than the trial had,
  even centred.
- The unit's own switch-node wiring sets the span: +1 fF a unit (CA + Cp 12.3 to 13.3 fF) costs
  7.5 %, 25 MHz. The redraw must not add wiring to the units of bits 5 and 6 (1.6 to 1.8 fF a unit
  now, without the couplings across the MIM and the tie). A larger unit MIM buys span back but
  raises the step in the same ratio, which fine_over_coarse pays (LR-2).
Severity: medium (cover_low at fast with the trial's centring, and the ends at slow and fast short
by the wiring's corner, which no extracted run measures).
Fix: re-centre on about 3.97 GHz at typ, not 4.0 (which also moves 4.0 GHz off the 63/64 carry to
about band 52, about 12 MHz from the 47/48 carry); hold the unit's switch-node wiring at or under
today's
bits 5 and 6; widen the bank's span by about 4.2 % (347 / 333), for example a 1.80 um unit MIM
(+2.7 % of area: the step grows 1.59 times as fast as CA), and the fine range by as much (LR-2's
unit), so that fine_over_coarse at slow holds. Until the extraction moves its wiring with the cap
corner (reported to the lead: the command does not serve this), hold 15 MHz more at the top and
12 MHz more at the bottom than the extracted runs show.
Test: dco_tune at typ, slow and fast on the extracted, re-centred core: range_top_ghz at least
4.14 at slow and range_bottom_ghz at most 3.863 at fast (the rows' 4.125 and 3.875 with the
wiring's corner held), printed with their margins.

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
- layout/README.md takes a unit MIM as 6.1 fF (1.35 fF of edge); the kit's model gives 5.04 fF
  (0.28 fF of edge), so its "of the MIM" column is 21 % low (bit 6 35 %, bit 0 171 %).
- layout/README.md holds that the couplings across the MIM and across the tie do not change a bit's
  step. Across the MIM they add to CA (0.32 LSB a fF, above). Across the tie: the steps give an off
  switch node a swing of 0.41 (trial) to 0.43 (schematic, 2.18 fF a band) of its tank node, not
  the "about 0.8" of doc/coarse_bank.md, while tpp follows the tank node through a source follower;
  the two ends of the tie do not swing together, so an sa-tpp coupling moves the step too. Both
  must repeat unit to unit like the rest.

## Considered and left
- tpp and tpn: a unit's follower (0.3u at about 3 uA, gm near 90 uS) into about 1 fF puts the tie
  node's pole near 14 GHz; 2 fF of fixed route on bit 0's tpp would bring it near 5 GHz. Its effect
  on bit 0's off capacitance was not bounded here by hand; followers in every unit, or tpp strapped
  like sa, avoid the question.
- Substrate loss under the tank wiring (64 fF a node to vss): not bounded here.

Figures: the extraction's lines read from the run above; the two decks (ngspice 45, typ, one
thread) were scratch decks outside the project; every other figure is taken from the document and
commit named beside it, or worked from them as shown.
