# pd_offset (mean +- 3 sigma of 30 mismatch samples within +-5 ps, every corner): attempts

Deck tb/pd_offset.sp (bisection on the REF-DIV skew, 12 iterations from each previous decision),
30 kit mismatch samples a corner, fixed seeds.

1. StrongARM arbiter with DIV and REF straight on the compared pair (commit ae035d5,
   `signoff sim build/dev/pd.toml pd_offset`): typ -1.38..+1.01 ps, slow -2.00..+1.48 ps,
   fast -1.08..+0.78 ps: met. In the whole loop, though, the pair's kickback bent the TSPC
   output's edge (docs/failures.md, sa_latch), which stopped the first transistor loop.
2. Matched two-inverter buffers on DIV and REF into the pair (commit 4c18b76; first inverter
   2u/1u at L 0.2u), measured in the clean-clone run of `make check` at commit b79f9ba:
   typ -5.15..+4.38 ps (sigma 1.59), slow -7.55..+6.43 ps (sigma 2.33), fast -3.63..+3.09 ps
   (sigma 1.12): missed at typ and slow. The first inverter's threshold mismatch, against the
   divider's slow edge, dominates; next: a larger-area first stage (or a buffer on DIV alone
   whose kick-free drive keeps the pair's own matching).
