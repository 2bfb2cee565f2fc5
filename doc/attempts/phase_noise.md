# phase_noise: DCO phase noise at 1 MHz, at most -108 dBc/Hz (worst corner): attempts

The row is measured by the blocks part `phase_noise` (tb/phase_noise.py: ISF from 40 charge kicks
in one transient, each device's noise by .noise at 20 frozen phases of the cycle) in the band
nearest 4.0 GHz at fine code 32.

## 1. Golden-ratio kick phases (missed at fast)
`BENCH_JOBS=2 signoff sim build/dev/pn.toml blocks --corner C -D parts=dco_tune,phase_noise
--samples 0`, one corner at a time, working tree at 9faa1cd, uncommitted:

| corner | band | L(1 MHz) | bias mirror | white part | tail Gamma_dc | CPU of the part |
|---|---|---|---|---|---|---|
| typ | 56 | -111.06 | -112.25 | -117.67 | 0.061 | 5.10 min |
| slow | 56 | -113.33 | -118.18 | -115.10 | 0.030 | 4.71 min |
| fast | 51 | -101.66 | -101.85 | -118.54 | 0.198 | 4.85 min |

Fast missed by 6.3 dB.  Its tail kicks had landed in eight clusters of phase (doc/failures.md,
"the tail kicks fell into eight clusters"), so the fit's Gamma_dc was more than twice what a held
50 uA step into the tail implies; the bias mirror's baseband noise, weighted by Gamma_dc squared,
carried the miss.

## 2. Bit-reversed kick phases, conditioned fits (met)
The kick plan and fits as in doc/failures.md; the .noise stage unchanged.  Development runs of
the part alone (tb/phase_noise.py's run() on each corner's header, netlist and dco_tune bands.csv
from the runs of attempt 1, the working tree at f848564, uncommitted):

| corner | band | L(1 MHz) | bias mirror | white part | tail Gamma_dc | CPU of the part |
|---|---|---|---|---|---|---|
| typ | 56 | -111.09 | -112.18 | -117.99 | 0.062 | 4.42 min |
| slow | 56 | -113.41 | -118.39 | -115.12 | 0.029 | 4.34 min |
| fast | 51 | -109.00 | -109.46 | -119.79 | 0.082 | 4.37 min |

The fast corner's tail pushing from Gamma_dc, 14.5 MHz/mA, is within 8 % of a held 50 uA step's
15.8 MHz/mA (typical: 11.9 against 13.3).  Worst corner fast, 1.0 dB inside the row.

Fast again as a whole bench run with this part (`BENCH_JOBS=2 signoff sim build/dev/pn.toml
blocks --corner fast -D parts=dco_tune,phase_noise --samples 0`, working tree at f848564,
uncommitted; dco_tune had changed meanwhile and chose band 53): -109.06 dBc/Hz at 1 MHz (bias
mirror -109.51, white part -119.99, tail Gamma_dc 0.082), jitter 0.307 ps; the part 4.62
CPU-minutes, the bench 18.7 with dco_tune.

## Where the margin is
At every corner the bias mirror's baseband noise (its filter resistor and diode through the tail
device, converted by the tail's Gamma_dc) is the largest source at 1 MHz; at typical a filter
capacitor 20 times larger took it from -112.2 to -135.4 dBc/Hz and the DCO from -111.0 to
-117.2 (a development run of the .noise stage, doc/failures.md).  The bias mirror is not this
part's block: the change, and the longer start-up of its filter that it brings, are proposed.
