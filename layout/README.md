# DCO core layout

`make layout` runs Magic in batch on `dco_core.tcl` (the kit's Magic tech and its PCell generators)
and writes `build/layout/dco_core.gds`; `gdsfix.py` then adds the EXTBlock (and, for rhigh, nSD)
that Magic leaves out of the resistor cells. `plot.py` draws `doc/plots/dco_core_layout.png` from
that GDS. GDS, `.mag` and extraction output are never committed.

## Floorplan (268 x 650 um)

- Core (top): the pair (2 x 12 fingers) split ABBA about x = 0 with the tail MT (50 fingers) in two
  halves outside it, one centroid for all; a substrate tap at the centre. Drains on bottom rails,
  cross-coupled gates on top rails; each tank rail leaves on TopMetal1 to its TopMetal2 bus.
- Cfixed (8 x 8 MIM) under the core on the tail; the 64 fine units (driver and tail MOS capacitor)
  in two rows of 32 below it.
- Coarse bank: 127 unit cells, eight a row, bit 6 at the top. A unit has two tiers facing one stack
  of gate rails: the switch, shunts, PMOS ties, followers and sinks below, the bit's latch and
  driver mirrored above. Rows come in mirrored pairs that share the two TopMetal1 strips (outp,
  outn, 10 um apart, over the two rows' rails) over the unit MIMs; a bit's rows are joined by M3 on
  the right.
- Clock buffer (cclk to ckb to ck) under the bank; the fixed tank capacitance below: CSP/CSN (23
  MIMs a side, three rows from the buses inwards), MCP/MCN, the bias resistors, and MCB (40
  two-finger devices with taps).
- TopMetal2 tank buses at x = +-XB (outp left, outn right), the coil's ports labelled at their top;
  M3 buses of vss, vdd_dco, vbias, ck, ckb on the left.

## Drawn otherwise than the generators' defaults

- Coarse unit MIMs are 1.78 x 1.78 um as in the schematic: Magic's cap_cmim generator stops at
  2 um (its lmin/wmin), so the script lowers its limit to the kit's MIM.a (1.14 um).
- The followers' sinks (0.15u x 0.8u) get a gate contact of the script's own (the generator's breaks
  M1.b).
- MCB (schematic 16 x 5 fingers of 10u/10u) is drawn as 40 devices of 2 fingers, the same W and L,
  for latch-up taps; the pair and the tail are split in halves. LVS merges parallel devices.

## Checks at commit 4dad076

- DRC: the kit's KLayout deck (`run_drc.py --no_density`; density is a finished tile's check):
  no violation.
- LVS: `signoff extract signoff/dco_core.toml dco_core`: match. The extracted netlist holds 2777
  devices (1765 sg13_lv_nmos, 707 sg13_lv_pmos, 301 cap_cmim, 2 rppd, 2 rhigh; Magic extracts every
  finger and unit) and 1410 wiring capacitors on 207 nodes; the schematic has 417 device lines.
- Wiring capacitance, extracted (sum of each node's capacitors): outp 550 fF, outn 548 fF (22 fF
  between them); tail 154 fF; sa6 455 fF and sb6 514 fF (7.1 and 8.0 fF a unit, 2.1 fF of it
  between them), tpp6 409 fF, tpn6 503 fF. The schematic's estimates are 40 fF a tank node, 20 fF
  on the tail, none on sa/sb.
- The core bench at typ on this extraction (`signoff sim signoff/dco_core.toml core --corner typ`):
  the bank reaches 3.3080 to 3.4284 GHz at fine 32 (band 127 to band 0), so 3.9 GHz lies beyond it
  and the bench stops before any fine step (the schematic: 3.79 to 4.18 GHz). The range (3.6 %, 10
  % on the schematic) cannot hold 3.9 to 4.1 GHz at any centre: the unit's on/off step is about
  halved by the switch nodes' wiring, and every band is lowered by the tank's.
