# The DCO tail's drawn capacitance (LR-2): attempts

Aim: the tail node's drawn capacitance (extracted wiring + CF) back to the 120 fF the schematic
was sized for (CF 100 fF + the 20 fF wire estimate CWT; the Cfixed sweep's optimum,
doc/cfixed_sweep.csv), keeping the fine units' devices and sizes, DRC clean and LVS matched.

Wiring: the sum of the tail's capacitors in build/extracted/dco_core.spice after `make layout` and
`signoff extract signoff/dco_core.toml dco_core` (signoff/dco_core.toml's [library] with
`layout = "build/layout/{cell}.gds"`), by the node it couples to (fF; fg: the 64 gate lines).

| tree | tail wiring | vss | fg | vdd | outn | outp | vbias |
|---|---|---|---|---|---|---|---|
| d5e01a9 (before) | 155.9 | 61.1 | 37.7 | 31.2 | 14.8 | 8.0 | 3.0 |
| 1. M4 rail under each row | 143.4 | 88.4 | 17.5 | 10.6 | 14.8 | 8.1 | 3.0 |
| 2. M4 rail over the MOS capacitors (a0dbed1) | 112.6 | 64.2 | 17.2 | 4.6 | 14.8 | 7.9 | 3.0 |
| 3. the same on M2 | 117.5 | 66.3 | 15.9 | 6.7 | 14.8 | 7.9 | 3.0 |
| 4. CF 2.44 um (6d5c732) | 110.8 | 62.5 | 17.2 | 4.6 | 14.8 | 7.9 | 3.0 |

## 0. Before (d5e01a9)
Each fine row's tail was a 0.3 um M2 rail across the row (116.6 um), 0.9 um from vdd on one side
and the units' fg segments on the other, fed by two 3 um M1 stubs a unit that crossed the vss and
vdd rails. Four rows: 466 um of rail, its fringe and both neighbours.

## 1. The rail on M4 under the row, 1.55 um from any M2 rail (trial, not committed)
fg and vdd fell (fg segments no longer beside the tail; vdd 31 to 11 fF), but vss rose 61 to 88
fF: the stubs grew to 4 um and the rail's fringe to the substrate stayed. Magic's M4 fringe is
29 aF a um of edge against M2's 35, so height alone barely helps; the length does.

## 2. One M4 rail a row over the MOS capacitors (a0dbed1)
Each unit's two S/D columns go straight up (via1 to via3) to an M4 rail at the capacitor's
centre, as long as the row's first to last capacitor; the fg rail under the row moves next to
vdd; the link from the core's tail rail is M4 at x = 0.3. 112.6 fF. DRC clean (`run_drc.py
--no_density`), LVS matched.

A cut of the layout with no fine units (DCO_NFINE=0, extracted by Magic outside signoff, which
gave 112.6 fF on the full layout too) leaves 54.1 fF on the tail: the core's own tail rail, the
pair's and MT's stubs and the link (vss 28.4, outn 14.8, outp 7.9, vbias 3.0). The four fine
rows hold the other 58.5 fF: 17.2 fF of it to the 64 gate lines, and by Magic's coefficients
about 27 fF the M4 rails' area and fringe (not measured apart), the rest the via stacks.

## 3. The same rail on M2 (trial, not committed)
117.5 fF: the M2 rail crosses the drivers' M1 and has more fringe than M4's saved vias. The rail
on M5 shorted the link to CF's bottom plate (LVS); not pursued (M5's fringe is 5 % under M4's).

## 4. CF sized to the remainder (6d5c732)
120 - 110.8 = 9.3 fF: cap_cmim 2.44 x 2.44 um (1.5 fF/um2 and 40 aF/um, the kit's typical),
under the TopMetal1 strip at x = -1.5 (the link no longer passes under its plate). The tail is
110.8 + 9.3 = 120.1 fF at typ. DRC clean, LVS matched.

The schematic takes CF 2.44u and CWT 111 fF (was 20 fF), so that its tail stays at 120 fF: with
CF alone shrunk the schematic's tail would fall to 29 fF, where the Cfixed sweep's fine curve folds.

## Fine range per band (the extracted, merged core)
Probe: tb/core.py's deck (core, coil, bias mirror, buffer; dco_tune's _tran at its 4 ps step,
unwarped), one transient a band at fine 0, 32 and 63, on the netlist that `signoff sim
signoff/dco_core.toml core --corner typ` writes with `extracted = "build/extracted_m/{cell}.spice"`
(layout/merge_parallel.py's output) and on the schematic's netlist beside the same header. The core
bench itself stops after its locate: 4.0 GHz lies beyond the bank (3.6768 to 3.9654 GHz at fine
32, typ, at 6d5c732). Each probe run took 2.0 to 2.8 CPU-minutes. The probe (not in the tree):

    import os, sys; sys.path.insert(0, "tb"); import common, core, dco_tune
    c = common.corner(); wd = common.workdir(c, "probe_fine"); c = core._with_neighbours(c, wd)
    res = dco_tune._run_all(c, wd, {f"band{b}": [(b, f, 0.0) for f in (0, 32, 63)]
                                    for b in BANDS}, dco_tune.H_TUNE)
    # each segment through core.unwarped(..., dco_tune.H_TUNE); range = |f(63) - f(0)|

run with SIGNOFF_* set to the corner of signoff/dco_core.limits.toml and the header signoff wrote
for it. Fine range in MHz (f at fine 32 in GHz); mean steps of codes 0-32 and 32-63 in kHz.

Layout before (d5e01a9, tail 256 fF):

| band | typ | slow | fast |
|---|---|---|---|
| 0 | 5.237 (3.9610); 71.8 / 94.8 | 4.017 (3.9368); 55.5 / 72.3 | 3.894 (3.9939); 52.2 / 71.7 |
| 28 | 5.385 (3.8951); 74.9 / 96.4 | 3.816 (3.8584); 53.4 / 68.0 | 4.438 (3.9371); 60.6 / 80.6 |
| 64 | 5.340 (3.8069); 75.7 / 94.1 | 3.289 (3.7550); 46.8 / 57.8 | 5.071 (3.8612); 70.7 / 90.6 |
| 127 | 4.698 (3.6741); 69.2 / 80.1 | 2.174 (3.6010); 31.4 / 37.7 | 5.524 (3.7470); 79.9 / 95.7 |

Layout after (6d5c732, tail 120 fF):

| band | typ | slow | fast |
|---|---|---|---|
| 0 | 6.534 (3.9653); 96.2 / 111.5 | 4.934 (3.9405); 73.4 / 83.4 | 5.063 (3.9967); 72.1 / 88.9 |
| 28 | 6.117 (3.8992); 94.0 / 100.3 | 4.191 (3.8616); 65.2 / 67.9 | 5.334 (3.9402); 79.1 / 90.4 |
| 64 | 5.265 (3.8106); 86.6 / 80.5 | 3.049 (3.7575); 50.9 / 45.9 | 5.507 (3.8645); 86.3 / 88.5 |
| 127 | 3.374 (3.6768); 65.3 / 41.5 | 1.365 (3.6024); 26.4 / 16.8 | 4.883 (3.7502); 86.1 / 68.6 |

Schematic as sized (d5e01a9's CF 8u and CWT 20 fF; the bands lie higher):

| band | typ | slow | fast |
|---|---|---|---|
| 0 | 6.134 (4.1428); 83.5 / 111.7 | 5.214 (4.1258); 71.9 / 94.0 | 4.347 (4.1680); 55.2 / 83.2 |
| 28 | 6.241 (4.0592); 88.1 / 110.4 | 5.000 (4.0266); 71.1 / 87.9 | 4.866 (4.0964); 65.3 / 89.5 |
| 64 | 6.101 (3.9580); 90.6 / 103.3 | 4.337 (3.9078); 64.5 / 73.3 | 5.437 (4.0097); 77.7 / 95.1 |
| 94 | 5.705 (3.8785); 88.9 / 92.3 | 3.591 (3.8155); 55.8 / 58.3 | 5.739 (3.9415); 86.2 / 96.2 |
| 127 | 5.000 (3.7956); 82.9 / 75.8 | 2.716 (3.7203); 44.3 / 41.9 | 5.811 (3.8703); 92.3 / 92.2 |

The drawn bank's bands lie 4 % under the schematic's, so a band code compares badly; at the same
frequency (the schematic's range interpolated linearly between its probed bands at the layout
band's fine-32 frequency) the layout's fine range over the schematic's is:

| band | before: typ | slow | fast | after: typ | slow | fast |
|---|---|---|---|---|---|---|
| 0 | 0.858 | 0.893 | 0.707 | 1.069 | 1.092 | 0.921 |
| 28 | 0.930 | 0.969 | 0.773 | 1.053 | 1.058 | 0.929 |
| 64 | 1.048 | 1.084 | - | 1.027 | 0.997 | - |

(-: the layout band's frequency lies below the schematic's probed bands.)

The fine range falls faster toward the bank's low end with the smaller tail (typ band 127: 3.37
MHz after, 4.70 before; its upper half steps 41.5 kHz, 16.8 at slow): the curve there begins to
fold, as the Cfixed sweep's did with little Cfixed. Those bands (3.60 to 3.68 GHz) lie below the
3.9 to 4.1 GHz that the loop uses; whether the bands in use after the bank's re-centre keep
clear of the fold is to be measured then (fine_step_min's row is 40 kHz).

## The schematic after the change (6d5c732)
`BENCH_JOBS=1 signoff sim signoff/pll.toml blocks --corner slow --samples 0 -D parts=dco_tune`:
fine_over_coarse 1.2065 (1.203 before, the row at least 1.2), fine_step_min 53.3, max 91.2 kHz,
cover 3.8926 to 4.1107 GHz, overlap 1.34 MHz, 13.7 CPU-minutes. The same at fast:
fine_step_min 48.26 kHz (48.62 before; the row at least 40), max 94.13 kHz, fine_over_coarse 1.945,
cover 3.8927 to 4.1066 GHz, overlap 2.41 MHz, 16.1 CPU-minutes.
(The narrowed run's verdict fails on the rows it leaves unmeasured, div_restart among them.)

## Left
- The core's own share, 54 fF (its tail rail 0.5 um from outn's, the stubs of the pair and MT), is
  outside the fine rows; with it cut CF would grow back toward its sized value.
- The row comparisons on the extracted core need the bank's re-centre (bands for 4.0 and 4.1 GHz)
  before `signoff sim signoff/dco_core.toml core` can run to its end on the layout.
