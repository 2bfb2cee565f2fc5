# pd_offset (mean +- 3 sigma of 30 mismatch samples within +-5 ps, every corner): attempts

Deck tb/pd_offset.sp (bisection on the REF-DIV skew, 12 iterations from each previous decision),
30 kit mismatch samples a corner, fixed seeds.

1. StrongARM arbiter with DIV and REF straight on the compared pair (commit ae035d5,
   `signoff sim build/dev/pd.toml pd_offset`): typ -1.38..+1.01 ps, slow -2.00..+1.48 ps,
   fast -1.08..+0.78 ps: met. In the whole loop, though, the pair's kickback bent the TSPC
   output's edge (doc/failures.md, sa_latch), which stopped the first transistor loop.
2. Matched two-inverter buffers on DIV and REF into the pair (commit 4c18b76; first inverter
   2u/1u at L 0.2u), measured in the clean-clone run of `make check` at commit b79f9ba:
   typ -5.15..+4.38 ps (sigma 1.59), slow -7.55..+6.43 ps (sigma 2.33), fast -3.63..+3.09 ps
   (sigma 1.12): missed at typ and slow. The first inverter's threshold mismatch, against the
   divider's slow edge, dominates; next: a larger-area first stage (or a buffer on DIV alone
   whose kick-free drive keeps the pair's own matching).
3. The cause of the loop's tie (scratch benches, not committed:
   tie.py bisects REF's time against DIV from the real div32 chain at 4 GHz; sens.py moves one
   device by one kit sigma of Vt, L or mobility and bisects the tie; mc.py draws kit mismatch on
   chosen devices only). With the cells of commit 4c18b76: the real chain's DIV (103 ps 10-90 %)
   ties at -22.75 ps typ (-22.87 with dco_buf, the loop's vdd_ck and clk_buf), an ideal 40 ps DIV
   ramp at the same times at -0.1 ps. With ideal ramps the tie moves 0.22 ps a ps of DIV ramp
   time (DIV 20/40/60/100/130 ps against REF 40: +4.3/-0.1/-4.6/-13.9/-20.8 ps). So row pd_offset
   must see DIV as the loop does, and DIV needs an edge near REF's at every corner.
   Per-device terms of the buffered detector (typ, both sides): sum 1.61 ps sigma, the 1u first
   NMOS (0.72 Vt, 0.42 mobility) and the L 0.13u second PMOS (0.66 for 2 nm of L) the largest;
   kit mismatch on the buffers alone gave 1.07 ps, and 1.34 / 1.17 / 1.01 ps with larger
   buffers (4u/2u L 0.3u then 8u/4u; 4u/2u then 6u/3u; 6u/3u L 0.3u then 8u/4u L 0.25u).
4. div_drv of two inverters (3u/1.5u, 8u/4u) with the detector of 4c18b76: ties with
   the real chain typ -1.85, slow -5.95, fast +0.97 ps: the spread (DIV 24 to 45 ps 10-90 %)
   and the buffers' 1.6 ps sigma cannot both fit +-5 ps.
5. Skewed buffers, larger latch NMOS and a four-inverter div_drv (uncommitted; sa_latch MPD1/MND1
   0.5u/8u, MPD2/MND2 12u (ng=2)/0.5u, all L 0.2u, M3/M4 8u; div_drv 2u/1u, 6u/3u, 12u/6u,
   24u/12u), the deck driving DIV through div_drv from a 100 ps ramp:
   `BENCH_JOBS=2 signoff sim build/dev/pd.toml pd_offset --corner C -j 2`:
   typ -0.31..+2.21 ps (mean 0.95, sigma 0.42), slow -3.74..-0.06 (mean -1.90, sigma 0.61),
   fast +1.42..+3.41 (mean 2.42, sigma 0.33): met at every corner. The nominal tie with the real
   div32 chain (tie.py, mean of both previous decisions): typ +1.00 ps, slow -1.81, fast +2.47
   (typ +0.86 from one previous decision with dco_buf, the loop's vdd_ck and clk_buf, +0.89
   without). CPU 433 s typ, 535 s slow,
   580 s fast (30 samples, 19 transients each, at most 5 ps a step).
   Tried on the way: a series rppd in div_drv (RC-shaped DIV edge; no gain, failures.md); a
   PMOS-input StrongARM behind one inverter (4 ps sigma as first sized, dropped); stage-2 PMOS
   from 3u L 0.13u to 16u L 0.5u (its L term stays 0.33 to 0.65 ps at slow: the L moves both
   its drive and stage 1's load); M1/M2 8u (pair term down, MPD2's up, no gain).
   What remains: the tie's spread over corners (+2.4 fast to -2.0 slow) is the detector's
   0.2 ps a ps of ramp times div_drv's edge, which moves 20 to 35 ps with the corner while the
   bench's REF ramp stays 40 ps; REF from an on-chip buffer would track it.
6. REF as the loop has it (DR-10), with ref_buf sized for its load, and the deck cut for CI's
   budget (DR-14). Changed: tb/pd_offset.sp drives REF from a 50 ohm source with a 100 ps 0-100 %
   ramp (the loop bench's source) through ref_buf and the REF wire's 5 fF, DIV through div_drv as
   in attempt 5; ref_buf's stages scaled to REF's 76 fF (4u/2u, 12u/6u, 36u/18u, 96u/48u; with
   div_drv's sizes REF's edge was 40 ps against DIV's 27 and the nominal tie +4.1 ps typ, +5.8
   slow: doc/failures.md); each trial is one REF edge, the SR latch's previous decision and the
   StrongARM's floating tail and x1/x2 set by .ic from one whole cycle run once a sample
   (19 transients a sample: the cycle, then 9 bisection steps from each previous decision, at most
   5 ps a step). Sizes of sa_latch and div_drv as attempt 5.
   `BENCH_JOBS=2 signoff sim build/dev/pd.toml pd_offset --corner C -j 2` (build/dev/pd.toml from
   `python3 tb/devconf.py pd div_drv ref_buf sa_latch sr_latch` plus signoff/pll.toml's pd_offset
   bench; working tree at 6344c8c, uncommitted), 30 samples a corner:
   typ -1.41..+2.22 ps (mean 0.41, sigma 0.60), slow -2.08..+3.00 (mean 0.46, sigma 0.85),
   fast -0.96..+1.67 (mean 0.35, sigma 0.44): met at every corner. The means now track (0.35 to
   0.46 ps, where attempt 5 spread -1.90 to +2.42 against an ideal REF); the sigmas grew by
   ref_buf's own mismatch (0.42, 0.61, 0.33 in attempt 5). CPU (user + system of signoff and its
   ngspice runs, /usr/bin/time): typ 199 s, slow 215 s, fast 186 s, 10.0 CPU-minutes for the three
   corners (attempt 5's whole-cycle trials: 433 to 580 s a corner).
   Checks of the cut deck (nominal devices, scratch copies): the whole-cycle form of the same deck
   ties at 0.265 / 0.275 / 0.230 ps (typ / slow / fast), the initial-condition form at 0.265 /
   0.237 / 0.230; REF's source ramp at 70 or 130 ps in place of 100 moved the tie at most
   0.08 ps; a read 1.6 ns after the source's edge in place of 1.7 gave the same least,
   greatest and sigma of the 30 samples at every corner. Blocks bench, detector part
   (`signoff sim build/dev/pd.toml blocks --corner C -D parts=detector`, same tree): nominal tie
   pd_tie_ps +0.265 typ, +0.237 slow, +0.230 fast; REF / DIV edges at the detector 26.2 / 26.3 ps
   typ, 35.1 / 35.2 slow, 20.1 / 20.0 fast (10-90 %); decision delay 342, 518, 221 ps.
