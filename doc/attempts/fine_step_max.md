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
