# fine_step_max (at most 150 kHz a unit, every corner): attempts

The row takes the largest of each band's mean step and the local steps (fine 0->1 and 62->63) at the
lowest and highest band in use. Command of each: `signoff sim build/dev/dco.toml blocks --corner typ
-D parts=dco_tune` (cells dco_core, bias_mirror, dco_buf).

1. Unit 0.58u x 0.58u, Cfixed 0.1 pF, MOS tank cap 74u (commit 2510b0f + MCP/MCN 74u): the bands'
   mean steps are 119-123 kHz, but the fine curve bends: the local step is 93 kHz at fine 0->1 and
   161 kHz at 62->63 (band 23), 105 and 136 kHz (band 91): df/dC_tail falls as the tail capacitance
   grows, and the bank spans 290 to 510 fF of tail. Measured 161 kHz: missed.
2. Unit 0.53u x 0.53u (15 % less area, mean step aimed at about 100 kHz so that the bend stays
   under 150 kHz): mean steps 99-106 kHz, local steps 88 and 131 kHz (band 24), 96 and 107 kHz
   (band 91); fine_step_max 130.8 kHz at typ: met. With the final bench timing (1.5 ns fine settle,
   2.5 ns windows): slow 105.1 kHz, fast 132.5 kHz: met at the three corners.
3. The drawn core (extracted, merged; commit 2e3be16: unit-cell bank, 8 fixed cells, tail wiring
   110.8 fF with CF 2.44 um; `BENCH_JOBS=2 signoff sim signoff/pll.toml blocks --corner C
   --samples 0 -D parts=dco_tune`): fine_step_max 152.5 kHz at typ (the top band in use, near
   4.11 GHz; local steps 137.5 and 122.3 kHz at band 10), 98.9 at slow, 141.4 at fast: missed at
   typ. The schematic read 111.4 kHz at typ: the drawn tail (120 fF, as sized) holds, but the
   drawn bank's fine step rises faster with frequency (fine_spread 1.65 at typ over 98 bands in
   use). A larger CF lowers it but takes fine_over_coarse at slow (1.278) under 1.2 about as fast.
