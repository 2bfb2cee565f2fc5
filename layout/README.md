# DCO core layout

`make layout` runs Magic in batch on `dco_core.tcl` (the kit's Magic tech and its PCell generators)
and writes `build/layout/dco_core.gds`; `gdsfix.py` then adds the EXTBlock (and, for rhigh, nSD)
that Magic leaves out of the resistor cells. `plot.py` draws `doc/plots/dco_core_layout.png` from
that GDS. GDS, `.mag` and extraction output are never committed.

## Floorplan (273 x 332 um)

- Core (top): the pair (2 x 12 fingers) split ABBA about x = 0 with the tail MT (50 fingers) in two
  halves outside it, one centroid for all; a substrate tap at the centre. Drains on bottom rails,
  cross-coupled gates on top rails; each tank rail leaves on TopMetal1 to its TopMetal2 bus
  (outp at x = -98.1, outn at +98.1), the coil's ports labelled at the buses' tops.
- CF (2.44 x 2.44 MIM) under the core on the tail; the 64 fine units (driver and tail MOS capacitor)
  in four rows of 16 below it, the tail on one M4 rail a row over the MOS capacitors, its one M4
  link at the centre (doc/attempts/tail_wiring.md).
- Coarse bank (160 x 128 um) under the fine rows: an array of 127 identical unit cells (bit k:
  2^k units) and one empty end slot, 16 a row in 8 rows (bit 6 rows 0 to 3, bit 5 rows 4 and 5,
  bit 4 row 6, bits 3, 2, 1, 0 and the empty slot row 7). One procedure (`cunit`) draws every
  unit: one of each bank device of the schematic's m = 2^k (CA, CB, MS, MA, MB, MUA, MUB, MVFP,
  MVFN, MVSP, MVSN, each a single finger), in two rows, 10 x 16 um:
  - row M: MUA (its well on tpp), MA, MS, MB, MUB (well on tpn): sa's devices left of MS's gate,
    sb's right; each side joined by a short M2 segment of its own (no rail), whose via stack rises
    to its MIM's M5 plate; cg on the row's top rail, vss, tpp, tpn on rails below;
  - row F: MVSP, MVFP, MVSN, MVFN (the 0.15u sinks' gates on a poly bar to vbias, the followers'
    gates on their own poly bars);
  - CA (1.74 um) on sa's segment's y, CB 3.6 um lower; their TopMetal1 strips (outp, outn) run
    along the row 1.8 um apart, outp out to the left bus, outn to the right; MVFP rises 4.5 um to
    outp's strip between the plates, MVFN 0.9 um to outn's.
  A bit's units join sa and sb on M5 (a strip from each CA plate rightwards and from each CB plate
  leftwards, bridged to a neighbour of the same bit) and cg, tpp, tpn on rails that run unit to
  unit; the rows of bits 6 and 5 join at the array's left edge (M3 columns), and tpp, tpn, cg join
  once a bit (those columns, or in a bit's first unit in row 7). The empty slot carries the shared
  rails only, so that the last unit's neighbour is drawn like the others'.
- Latch and drivers (MLN1, MLN2, MDN, MLP1, MLP2, MDP) below the array, off the tank strips: one
  column a bit, each device one PCell of 2^k fingers; each driver's line cg goes up an M3 jumper
  and along its own M4 track of a channel under the array to its bit (the join column, or its
  first unit in row 7).
- Fixed tank capacitance beside the buses, outside them: CSP/CSN in three columns of 10 um MIMs
  (8 a side) on one M5 plate (cfp/cfn) each, the units of a row joined by TopMetal1 bars and a
  TopMetal2 stub from the bus; MCP/MCN (14 fingers of 5.125u) under their plate.
- Clock buffer (cclk to ckb to ck) under the drivers; the bias resistors and MCB (40 two-finger
  devices with taps) at the bottom, away from the tank.

## Drawn otherwise than the generators' defaults

- Coarse unit MIMs are 1.74 x 1.74 um as in the schematic (CMU in the script): Magic's cap_cmim generator stops at
  2 um (its lmin/wmin), so the script lowers its limit to the kit's MIM.a (1.14 um).
- The 0.15 um sinks get no PCell gate contact (it breaks M1.b): their fingers' poly runs up to a bar
  with one contact of the script's own; so do the followers (their gates on the tank: a poly bar
  and no M1 gate bar beside their drains).
- MCB (schematic 16 x 5 fingers of 10u/10u) is drawn as 40 devices of 2 fingers, the same W and L,
  for latch-up taps; the pair and the tail are split in halves.
- The schematic's bank is unchanged: its m = 2^k units match 2^k drawn unit cells (LVS merges the
  parallel single-finger devices and MIMs), and the latch's m = 2^k the multi-finger devices.

## Checks at commit d08f1ef

- DRC: the kit's KLayout deck (`run_drc.py --no_density --mp=5` on build/layout/dco_core.gds;
  density is a finished tile's check): no violation.
- LVS: `signoff extract` on signoff/dco_core.toml with `layout = "build/layout/{cell}.gds"`: the
  circuits match. The extracted netlist holds 2568 devices (1586 sg13_lv_nmos, 707 sg13_lv_pmos,
  271 cap_cmim, 2 rppd, 2 rhigh) and 1428 wiring capacitors; layout/merge_parallel.py makes 365
  instances of its 2564 MOS and MIMs.
- Wiring capacitance, extracted (the sum of each node's capacitors in build/extracted/dco_core.spice):

  | node | before (3ec9f7d, as a28d3d6) fF | of which | after (d08f1ef) fF | of which |
  |---|---|---|---|---|
  | outp | 150.2 | vss 64.5, cfp 31.5, sa0..sa6 25.9, tail 8.0, outn 7.7 | 496.2 | vss 154.1, outn 109.1, sa0..sa6 110.0, sb0..sb6 47.6, vbias 20.8, cfp 11.5 |
  | outn | 153.1 | vss 64.3, cfn 31.5, sb0..sb6 25.8, tail 14.8, outp 7.7 | 433.7 | vss 137.8, outp 109.1, sb0..sb6 107.2, sa0..sa6 9.5, vbias 23.7, tail 14.8, cfn 11.5 |
  | tail | 155.9 | vss 61.1, vdd 31.2, outn 14.8, outp 8.0 | 155.6 | vss 60.7, vdd 31.2, outn 14.8, outp 7.9 |
  | tail, with the fine rows redrawn (2e3be16) | | | 110.8 | vss 62.5, fg 17.2, outn 14.8, outp 7.9, vdd 4.6 |

  | bit | MIM fF (a side) | before: sa, sb without outp/outn and tpp/tpn (of the MIM) | after: sa, sb without them | after, a unit | after, of the MIM |
  |---|---|---|---|---|---|
  | 0 | 6.1 | 8.2, 8.6 (141 %) | 3.1, 3.8 | 3.11, 3.80 | 57 % |
  | 1 | 12.2 | 10.2, 10.8 (86 %) | 6.1, 7.6 | 3.06, 3.79 | 56 % |
  | 2 | 24.4 | 13.8, 14.6 (58 %) | 12.0, 15.1 | 2.99, 3.78 | 55 % |
  | 3 | 48.8 | 20.0, 21.1 (42 %) | 23.6, 30.2 | 2.95, 3.77 | 55 % |
  | 4 | 97.7 | 32.0, 34.1 (34 %) | 46.9, 60.4 | 2.93, 3.77 | 55 % |
  | 5 | 195.4 | 56.4, 60.4 (30 %) | 95.9, 124.4 | 3.00, 3.89 | 56 % |
  | 6 | 390.7 | 104.6, 112.3 (28 %) | 194.7, 252.9 | 3.04, 3.95 | 57 % |

  The MIM is the unit's model value (1.78 um: 4.75 fF of area, 1.35 fF of edge) times 2^k. The
  coupling of a switch node to its tank node lies across its own MIM and that to its tie's node
  (tpp, tpn) across the tie, which holds them together when the bit is off: neither changes the
  bit's on/off step, so the columns leave them out. After the redraw every bit's switch nodes carry
  the same wiring a unit within 0.2 fF (bits 5 and 6 a little more: their rows' joins), so the
  bank is binary; but a unit carries 3 to 4 fF where the large bits' shared fingers carried 1.6 to
  1.8, of which sa-sb 1.15 (MS's own contacts), vss 1.2 and cg 0.4 on sa. The tank nodes carry
  three times the wiring of before: the 16 TopMetal1 strips (each row's outp and outn 1.8 um
  apart: 109 fF outp-outn) and 254 risers; it takes the place of fixed capacitance (8 cells a side
  instead of 23), but the tank is not symmetric (outp 62 fF more: its strips pass over sb's plate
  extensions and rails: 47.6 fF outp-sb against 9.5 outn-sa).
- The blocks bench's dco_tune part at typ on the merged extraction (signoff/pll.toml's dco_core
  [[cell]] with layout and extracted keys; doc/attempts/recentre.md, section 4): every carry in use
  overlaps (band_overlap_min 3.04 MHz, carries 15/16 to 95/96 at 0.36 to 1.12 mean steps), but the
  reach is 3.8480 to 4.1161 GHz: 4.125 GHz is not reached.
- At 2e3be16 (d08f1ef's bank, the fine rows' tail on M4 and CF 2.44 um, doc/attempts/tail_wiring.md):
  `make extract` reads 2568 devices, 1471 wiring capacitors and 207 nodes; merged and joined, 328
  instances (2568 devices with m). dco_tune at typ, slow and fast (doc/attempts/recentre.md,
  section 5): range 3.8560 to 4.1317, 3.7662 to 4.1017 and 3.9403 to 4.1574 GHz; band_overlap_min
  3.88, 1.29 and 4.78 MHz; fine_over_coarse 2.41, 1.278 and 3.50.

## The simulated netlist (CPU)

Magic's extraction holds every finger and unit (2650 instances against the schematic's 417 lines),
which costs a DCO deck about 7.7 times the CPU. `layout/merge_parallel.py` writes each group of
equal parallel instances (same terminals and parameters; a MOS turned round counts) as one with
m = its count, which the kit's models multiply exactly: 2666 instances of the core bench's
netlist (core, bias mirror, buffer) into 428. The core bench's locate deck at typ on the
extraction of a28d3d6, by hand with `ngspice -b`, read 3.953737, 3.799823 and 3.667727 GHz at
bands 0, 64 and 127, the same to 1 kHz merged and not, in 38.8 CPU-s against 298.6 (merge_parallel
at 3e4401d). `make extract` (a step of `make check`) writes that merged copy, sets a tied source's
false metal area to 0 (LR-1, doc/failures.md), and tb/extracted_names.py gives the instances the
schematic's names and joins each device's edge fingers (328 instances at 2e3be16); both
signoff/pll.toml and signoff/dco_core.toml simulate it (`extracted = "build/extracted_m/{cell}.spice"`).
