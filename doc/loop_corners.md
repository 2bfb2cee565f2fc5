# The loop at every corner

The loop bench (tb/loop.py, bench `loop` of signoff/pll.toml) runs at every corner in CI, in its
form `ci`, the specification's two-run form (DR-8, DR-13; at typ too since DR-32, whose earlier
runs below took the full form there): presets and the detector's tie on transistors, the
settling run (every block behavioural, fitted at that corner from the same run's transistor
decks) with both signs, then the transistor loop from the 20 ps step of the sign that the
settling run finds worse. `make loop-corners` runs the form `full` (both signs on transistors) at
every corner, outside CI:

    signoff sim signoff/pll.toml loop --corner C -D loopform=full      (C = typ, slow, fast)

Lock is the first reference cycle after which DIV - REF at the detector stays within +-2.5 ps of
its mean over the last 16 of 64 cycles. Every REF figure is at the detector's input (after
ref_buf, fed from a 50 ohm source with 100 ps ramps).

## Form ci with the product top pll_ctrl in the deck

The tables below were run with the first loop's filter wrapper in the deck. With pll_ctrl in its
d_cosim shell (registers written through its port on the deck's load clock), `signoff sim
signoff/pll.toml loop --corner C` on the working tree at eee8e41 with that change, uncommitted:

| Figure | typ | fast |
|---|---|---|
| Preset band, fine code; residual (unit) | 54, 23; 0.181 | 51, 44; 0.200 |
| Tie (ps) | +0.25 | -0.29 |
| Lock cycles (+20 ps / -20 ps) | 22 / 24 (transistors) | 21 / 23 (settling run); 25 (transistors, -20 ps) |
| step_error (%), code_match | 7.72, 1 | 5.76, 1 |
| Power (mW), duty (%) | 6.55, 50.38 | 7.28, 50.47 |
| CPU-minutes (other runs sharing the cores) | 29.9 | 31.5 |

Slow was not run with this change outside CI; the landing commit's clean-clone CI run gives all
three (README).

## Form ci (what CI runs)

Runs: `signoff sim build/dev/loop_C.toml loop --corner C` (a private copy of the loop bench of
signoff/pll.toml, form ci, BENCH_JOBS=1), every leaf cell the real one; typ on the working tree at
commit 9faa1cd, slow and fast on the working tree at commit 1f939a8, uncommitted.

| Figure | typ | slow | fast |
|---|---|---|---|
| Preset band, fine code | 54, 23 | 55, 50 | 51, 44 |
| Preset residual (unit) | 0.222 | 0.319 | 0.208 |
| Preset runs | 4 | 4 | 7 |
| Fine gain (kHz/unit), coarse step (MHz/LSB) | 106.1, -3.03 | 84.2, -3.63 | 109.9, -2.50 |
| ref_buf delay (ps) | 159.2 | 211.0 | 124.6 |
| Tank to DIV (ps) | 928.7 | 1285.9 | 681.0 |
| Detector tie in the loop deck (ps) | -0.26 +- 0.48 | -0.12 +- 0.50 | -0.29 +- 0.49 |
| Settling run: lock +20 / -20 ps (cycles) | - | 22 / 21 | 21 / 22 |
| Settling run: the stand-in detector's tie (ps) | - | +0.92 | -0.49 |
| Transistor run(s): sign, initial error (ps) | +1 +20.57; -1 -19.98 | +1 +19.77 | -1 -19.82 |
| lock_cycles (transistors) | 24 (22 / 24) | 20 | 25 |
| Final mean (ps), worse run | +0.32 | -0.54 | +0.13 |
| power_mw | 6.55 | 5.83 | 7.28 |
| duty_pct | 50.38 | 50.73 | 50.47 |
| step_error_pct (model, worse sign), code_match | 7.69, 1 | 5.35, 1 | 5.90, 1 |
| cpu_minutes | 35.3 | 23.4 | 29.8 |

Every lock row is met (at most 40 cycles), with the preset residual within 0.5 unit. The three
corners take 88.5 CPU-minutes against the architecture's 75 (typ 35, slow and fast 20 each):
typ meets its share within 0.3; slow is 3.4 over and fast 9.8 over. What costs: the closed
transistor run, 13 to 14 CPU-minutes for 64 cycles at the 5 ps step, the tie run about 3, the
settling run about 4, and the preset runs about 1 each (fast needed 7: its band lies 5 from the
search's first band, 56, so the search measured that band's own fine gain, and the first code
missed by 0.77 unit). A first band of 53 (between the corners' 51 and 55) would save two preset
runs at fast (not run).

## Form full (make loop-corners)

Runs: `signoff sim build/dev/loop_C.toml loop --corner C -D loopform=full` (the loop bench of
signoff/pll.toml, as `make loop-corners` runs it; BENCH_JOBS=2 at slow, 3 at fast), on the
working tree at commit f848564, uncommitted. typ's full form is the form ci's typ run above.

| Figure | typ | slow | fast |
|---|---|---|---|
| Preset band, fine code; residual (unit) | 54, 23; 0.222 | 55, 50; 0.319 | 51, 44; 0.208 |
| Detector tie (ps) | -0.26 | -0.12 | -0.29 |
| +20 ps: initial error (ps), lock, final mean (ps) | +20.57, 22, -0.13 | +19.77, 20, -0.54 | +20.66, 19, -0.47 |
| -20 ps: initial error (ps), lock, final mean (ps) | -19.98, 24, +0.32 | -20.79, 21, +0.32 | -19.82, 25, +0.13 |
| lock_cycles | 24 | 21 | 25 |
| power_mw, duty_pct | 6.55, 50.38 | 5.83, 50.73 | 7.28, 50.47 |
| step_error_pct (+20 / -20 ps), code_match | 3.82 / 7.69, 1 | 5.35 / 2.17, 1 | 7.77 / 5.90, 1 |
| cpu_minutes | 35.3 | 29.7 | 37.6 |

At slow the settling run of form ci found the +20 ps step worse (22 against 21 cycles on the
stand-ins), while on transistors the -20 ps step locks one cycle later (21 against 20): the
two-run form's slow figure (20) is one cycle under the full form's (21). At fast the settling run
picked the right sign (-20 ps; 25 cycles on transistors in both forms). Every figure meets its row.
