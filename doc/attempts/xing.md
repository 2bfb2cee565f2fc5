# Reach where transistors meet the other passives (rows xing_top, xing_bottom, xing_reach_*): attempts

Conditions (bench `xing`, tb/crossing.py: band 0 at fine 63 and band 127 at fine 0 in one
transient, dco_buf as the load, 4 ps, unwarped):

| name | MOS | passives | temp | vdd | coil Q, L |
|---|---|---|---|---|---|
| ffw | ff | wcs | 110 C | 1.26 V | 10, x 1.01 |
| ffw 1.14 | ff | wcs | 110 C | 1.14 V | 10, x 1.01 |
| ssbc | ss | bcs | -40 C | 1.14 V | 12, x 0.99 |
| ssbh | ss | bcs | 110 C | 1.14 V | 12, x 0.99 |

The rows ask the top at ffw at least 4.1 GHz (xing_top), the bottom at ssbc and ssbh at most
3.9 GHz (xing_bottom), and 4.0 GHz at least 10 MHz inside the reach at each (xing_reach_fast,
xing_reach_slow). G below is top(ffw) - bottom(ssbc): the room 4.0 GHz has; the coverage rows
need G of about 200 MHz plus the spread of the range's centre.

Attempts 1 to 6 are the merged extraction of 50d62e1 with device sizes edited in the netlist (no
layout drawn), run with tb/crossing.py's deck by a private runner outside signoff (signoff's own
check refuses an extraction that differs from the schematic); "slow span" is the range at the
slow corner, whose largest coarse step sets fine_over_coarse (1.278 on the unedited core).

| # | change (from the core of 50d62e1) | top ffw | bottom ssbc | G, MHz | slow span, MHz | ss-to-ff shift of the top (wcs, 110 C, 1.14 V), MHz |
|---|---|---|---|---|---|---|
| 0 | none | 3.9865 | 3.9769 | 9.6 | 336 | 96.4 |
| 1 | MCP/MCN 10 fingers (14) | 4.0845 | 4.0577 | 26.8 | 358 | 98.3 |
| 2 | unit cap_cmim 1.85u (1.78u) | 3.9498 | 3.9233 | 26.5 | 363 | |
| 3 | ties MUA/MUB 0.5u (1u) | 4.0298 | 3.9769 | 53.0 | 359 | 72.8 |
| 4 | ties 0.3u | 4.0618 | 3.9770 | 84.8 | 368 | |
| 5 | ties 0.15u | 4.0792 | 3.9770 | 102.2 | 373 | 48.1 |
| 6 | ties 0.3u, unit 1.74u, MCP 16 fingers | 4.0349 | 3.9723 | 62.6 | 342 | |

Other single edits read at ffw 1.14 and slow: the series switch MS at 2.5u (5u) raised the ss-to-ff
shift to 106.2 MHz (its junctions move the other way), the followers at 0.15u to 103.9, the pair at
10 fingers 96.1, dco_buf's input capacitors at 2u 93.6 (the buffer is not the cause).

Attempt 1 shows the fixed MOS is not the cause the first reading named: with 4 of its 14 fingers
gone the top's ss-to-ff shift is unchanged; G grows only because less fixed capacitance widens the
bank's relative span. The ties' inverted channel is the cause (attempts 3 to 5). Attempt 5 (G 102
MHz) needs ties whose settling after a band switch the record of design failures rules out
(0.3u/0.5u ties: 14 to 27 ps phase steps); 0.3u/0.13u ties read 12.25 ns to settle after the 63 to
64 switch at slow (7 ns with 1u) and a smaller phase step (0.64 ps).

## 7. Drawn: attempt 6 with CF 3.2u (commit 930e6b9)

50d62e1: `signoff sim signoff/pll.toml xing` with the bench added; 930e6b9: the bench xing of
`bash .ci/run` on a clean clone of 3381bdf (the same circuits; the layout drawn, DRC and LVS passed):

| | top ffw | bottom ssbc | bottom ssbh | margin ffw / ssbc / ssbh, MHz |
|---|---|---|---|---|
| 50d62e1 | 3.98645 | 3.9769 | 3.9757 | -13.55 / 23.10 / 24.32 |
| 930e6b9 | 4.03547 | 3.97042 | 3.96978 | 35.47 / 29.58 / 30.22 |

xing_reach_fast and xing_reach_slow are met; xing_top misses by 64.5 MHz and xing_bottom by 70.4
MHz. Both coverage rows at once need G of 200 MHz or more plus the centre's spread (the top moves
about 233 MHz over the four conditions): a span at ssbc of 433 MHz or more against 298 (1.46
times), where fine_over_coarse at slow (1.275) allows about 1.06 with the same fine bank, and the fine step's own
limits (148.9 kHz at fast, 47.1 kHz at slow) leave no room to widen the fine range with it. The
coverage rows at these crossings stay unmet with these figures.
