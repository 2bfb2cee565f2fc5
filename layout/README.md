# DCO core layout

`make layout` runs Magic in batch on `dco_core.tcl` (the kit's Magic tech and its PCell generators)
and writes `build/layout/dco_core.gds`; `gdsfix.py` then adds the EXTBlock (and, for rhigh, nSD)
that Magic leaves out of the resistor cells. `plot.py` draws `doc/plots/dco_core_layout.png` from
that GDS. GDS, `.mag` and extraction output are never committed.

## Floorplan (244 x 279 um)

- Core (top): the pair (2 x 12 fingers) split ABBA about x = 0 with the tail MT (50 fingers) in two
  halves outside it, one centroid for all; a substrate tap at the centre. Drains on bottom rails,
  cross-coupled gates on top rails; each tank rail leaves on TopMetal1 to its TopMetal2 bus
  (outp at x = -83.6, outn at +83.6), the coil's ports labelled at the buses' tops.
- CF (2.44 x 2.44 MIM) under the core on the tail; the 64 fine units (driver and tail MOS capacitor)
  in four rows of 16 below it, the tail on one M4 rail a row over the MOS capacitors, its one M4
  link at the centre (doc/attempts/tail_wiring.md).
- Coarse bank (143 x 111 um) under the fine rows: one column a bit (bit 6 left), one device a row.
  Each of a bit's devices is one PCell of 2^k fingers of the schematic's unit (MS6: 64 fingers of
  5u), the sinks (0.15u x 0.8u) in two rows of 2^(k-1). Rows top down: followers MVFP, MVFN (their
  gates' risers short), switch MS, shunts MA, MB, ties MUA, MUB, sinks, latch MLN1, MLN2, driver
  MDN, MLP1, MLP2, MDP. A bit's own nets lie on rail segments in its column, joined by M3 jumpers
  right of its devices in the order tpp | sa | cg | sb | tpn; shared nets (vss, vdd, vbias, ck,
  ckb) on rails out to the M3 buses left of the bank.
- Above the rows two MIM bands: CA (outp) on top, CB (outn) 5 um under it. A bit's 2^k unit MIMs
  (1.78 um, 0.6 um apart) in four rows in its own column on one M5 plate (sa or sb), TopMetal1
  over its MIMs only, one TopMetal1 strip along each band's first row out to its own bus.
- Fixed tank capacitance beside the buses, outside them: CSP/CSN in three columns of 10 um MIMs
  (23 a side) on one M5 plate (cfp/cfn) each, the units of a row joined by TopMetal1 bars and a
  TopMetal2 stub from the bus; MCP/MCN under the plates at the bands' height (no rails there).
- Clock buffer (cclk to ckb to ck) under the bank; the bias resistors and MCB (40 two-finger
  devices with taps) at the bottom, away from the tank.

## Drawn otherwise than the generators' defaults

- Coarse unit MIMs are 1.78 x 1.78 um as in the schematic: Magic's cap_cmim generator stops at
  2 um (its lmin/wmin), so the script lowers its limit to the kit's MIM.a (1.14 um).
- The 0.15 um sinks get no PCell gate contact (it breaks M1.b): their fingers' poly runs up to a bar
  with one contact of the script's own; so do the followers (their gates on the tank: a poly bar
  and no M1 gate bar beside their drains).
- MCB (schematic 16 x 5 fingers of 10u/10u) is drawn as 40 devices of 2 fingers, the same W and L,
  for latch-up taps; the pair and the tail are split in halves.
- The schematic is unchanged: its m = 2^k units match the drawn multi-finger devices and the 2^k
  MIM units of a bit, LVS merging parallel devices (MOS fingers of the unit's W and L, MIMs of
  the unit's W and L).

## Checks at commit a28d3d6

- DRC: the kit's KLayout deck (`run_drc.py --no_density`; density is a finished tile's check):
  no violation.
- LVS: `signoff extract signoff/dco_core.toml dco_core`: the circuits match uniquely. The extracted
  netlist holds 2650 devices (1638 sg13_lv_nmos, 707 sg13_lv_pmos, 301 cap_cmim, 2 rppd, 2 rhigh;
  Magic extracts every finger and MIM unit) and 1369 wiring capacitors; 207 nodes.
- Wiring capacitance, extracted (the sum of each node's capacitors in build/extracted/dco_core.spice):

  | node | wiring fF | of which |
  |---|---|---|
  | outp | 150.2 | vss 64.5, cfp 31.5, sa0..sa6 25.9, tail 8.0, outn 7.7, vbias 5.0 |
  | outn | 153.1 | vss 64.3, cfn 31.5, sb0..sb6 25.8, tail 14.8, outp 7.7, vbias 3.7 |
  | tail | 155.9 | vss 61.1, vdd 31.2, outn 14.8, outp 8.0 |

  | bit | MIM fF (a side) | sa fF | sb fF | sa-sb fF | sa, sb without outp/outn and tpp/tpn | of the MIM |
  |---|---|---|---|---|---|---|
  | 0 | 6.1 | 13.1 | 13.8 | 1.9 | 8.2, 8.6 | 141 % |
  | 1 | 12.2 | 16.2 | 16.9 | 2.9 | 10.2, 10.8 | 88 % |
  | 2 | 24.4 | 21.4 | 22.4 | 5.0 | 13.8, 14.6 | 60 % |
  | 3 | 48.8 | 29.7 | 31.1 | 8.8 | 20.0, 21.1 | 43 % |
  | 4 | 97.7 | 46.1 | 48.4 | 16.4 | 32.0, 34.1 | 35 % |
  | 5 | 195.4 | 79.6 | 83.9 | 31.5 | 56.4, 60.4 | 31 % |
  | 6 | 390.7 | 145.1 | 153.3 | 61.7 | 104.6, 112.4 | 29 % |

  The MIM is the unit's model value (1.78 um: 4.75 fF of area, 1.35 fF of edge) times 2^k. The
  coupling of a switch node to its tank node lies across its own MIM (the TopMetal1 plate's edge
  over the M5 plate) and that to its tie's node (tpp, tpn) across the tie, which holds them
  together when the bit is off: neither changes the bit's on/off step, so the last two columns
  leave them out. cfp-outp (cfn-outn) is the same edge fringe of the 23 CSP (CSN) units.
  The first layout had 550 fF a tank node and 455 to 514 fF on sa6, sb6 (7.1 to 8.0 fF a unit).
  Neither aim is met: the tank carries 150 fF (100 fF aimed), 57 fF of it across CSP and the
  coarse MIMs; bits 3 to 6 read 29 to 43 % of their MIM, bits 0 to 2 60 to 141 % (20 % aimed).
  The causes are in Design failures, "dco_core layout: the aims of 100 fF a tank node and 20 % on
  the switch nodes not met".
- The core bench at typ on this extraction (`signoff sim signoff/dco_core.toml core --corner typ`):
  the bank reaches 3.6703 to 3.9570 GHz at fine 32 (band 127 to band 0; the schematic 3.79 to
  4.18, the first layout 3.31 to 3.43), a range of 7.8 % (10 % on the schematic). 4.0 GHz lies
  beyond band 0, so the bench stops after its locate run (3.6 CPU-minutes); 3.9 GHz lies inside.
  Band 0 reads 5 % under the schematic's, band 127 3 %: the bank needs a re-centre (less fixed
  capacitance) before the loop can use the drawn core.

## The simulated netlist (CPU)

Magic's extraction holds every finger and unit (2650 instances against the schematic's 417 lines),
which costs a DCO deck about 7.7 times the CPU. `layout/merge_parallel.py` writes each group of
equal parallel instances (same terminals and parameters; a MOS turned round counts) as one with
m = its count, which the kit's models multiply exactly: 2666 instances of the core bench's
netlist (core, bias mirror, buffer) into 428. The core bench's locate deck at typ on the
extraction of a28d3d6, by hand with `ngspice -b`, read 3.953737, 3.799823 and 3.667727 GHz at
bands 0, 64 and 127, the same to 1 kHz merged and not, in 38.8 CPU-s against 298.6 (merge_parallel
at 3e4401d). Not yet used by CI: with signoff/dco_core.toml's `layout` set and `extracted = "build/extracted_m/{cell}.spice"` (the merged copy of `signoff extract`'s netlist), `signoff sim signoff/dco_core.toml core --corner typ` simulated the merged netlist (408 instances) and read the same reach, 3.6703 to 3.9570 GHz (layout of a28d3d6).
