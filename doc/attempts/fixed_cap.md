# Fixed tank capacitance within the rating (R3-1, DR-31): attempts

Aim: replace the fixed MOS tank capacitors (NMOS 74u x 1u, gate on the tank node, the rest at vss),
whose gate carried vdd + A, 1.61 V at slow to 1.82 V at fast, against the kit's 1.5 V for sg13_lv,
by a fixed capacitance that stays within the rating at every corner and keeps a corner shift that
offsets cap_cmim's +-10 % (DR-31), so that the range ends hold over corners (doc/attempts/
range_ends.md).

Two kinds of development probe, on the working tree at d5d24da with each candidate in place of
MCP/MCN, uncommitted, on the kit's corner libraries (slow: ss, wcs, 110 C, 1.14 V; fast: ff, bcs,
-40 C, 1.26 V):
- C-V probe: one candidate alone, its tank end driven by vdd + A sin(2 pi 4 GHz t), A the node
  amplitude of the stress part (0.52 V typ, 0.47 slow, 0.56 fast), trap at 0.5 ps for 6 ns; the
  capacitance from the fundamental's quadrature current over the last 4 cycles, the loss as the
  parallel resistance from its in-phase part, "AM" the change of capacitance for 10 % less
  amplitude; the gate node's lowest and highest voltage.
- DCO probe: tb/dco_tune.py's _tran (the blocks bench's deck: dco, coil, bias_mirror, dco_buf, its
  4 ps step and settle times, frequencies unwarped) with five segments, band 0 at fine 63 and 32,
  64/32, 127/32, 127/0; and a drift probe, 40 windows of one code (band 0, fine 63) from the start.

Figures per node; C at typ, then its shift at slow and at fast.

## 0. Today's MOS on the tank (d5d24da)
C 928 fF, -5.2 % / +5.3 %, AM -0.10 %, loss 10.1 kohm. Gate peak vdd + A: 1.61 (slow) to 1.82 V
(fast) in the stress part, over the rating. Range ends (DCO probe, typ / slow / fast): top
4.1859 / 4.2230 / 4.1450 GHz, bottom 3.7997 / 3.7641 / 3.8223 GHz. Local fine step 62 -> 63 near
4.106 GHz: 130.4 kHz (typ, band 24), 131.4 kHz (fast, band 13).

## 1. cap_cmim in series with a MOS whose gate is biased at vdd (missed the rating or the offset)
One 30u x 30u cap_cmim (1.35 pF) in series with NMOS 100u to 200u x 0.5u, the gate at vdd through
54 kohm. The gate rides at vdd + x A (x the MOS's share of the swing): 1.55 to 1.62 V at fast for
x of 0.5 and more; with x about 0.4 (under 1.5 V at fast) the MOS stays in strong inversion, where
its capacitance barely moves with the process, and cap_cmim's +10 % is no longer offset: 429 to
651 fF, -0.9 to +1.5 % at slow, -0.1 to -2.6 % at fast. The probe also showed that one large plate
is lossy: 0.055 ohm of series resistance for a 45u plate, 0.0034 ohm in sixteen cells of the same
area; the series capacitor is built of 10u cells.

## 2. Gate at 0.6 vdd (met the rating, drifted)
30 cells of 10u x 10u (4.6 pF) with NMOS 200u x 0.5u, gate at 0.6 vdd through 50 kohm: 921 fF,
-3.8 % / +3.5 %, AM -0.6 %, loss 13.2 kohm; gate 0.29 to 1.19 V. DCO probe: top 4.2091 / 4.2243 /
4.1843, bottom 3.8046 / 3.7509 / 3.8463 GHz. But the frequency fell 1.44 MHz over the first 47 ns
at typ (doc/failures.md): the MOS leaves inversion at the trough and its curved C(V) rectifies the
swing. Not taken.

## 3. NMOS and PMOS on one node at 0.5 vdd (probe only)
A CMOS pair (NMOS 150u, PMOS 150u, both 0.5u, 40 cells): -3.5 % / +4.6 % (both devices slow at
ss), gates within 0.19 to 1.06 V, but AM -1.5 %: fifteen times today's conversion of the tail's
current noise into frequency. Not taken.

## 4. Gate at 0.8 vdd and 0.75 vdd through 50 kohm
- 0.8 vdd, 22 cells, NMOS 210u: 927 fF, -1.9 % / +1.0 %, AM -0.07 %, gate 0.56 to 1.39 V. DCO
  probe: top 4.1870 / 4.1795 / 4.2012, bottom 3.8007 / 3.7327 / 3.8660 GHz; drift 2.3 (typ) and
  3.5 kHz a ns (slow).
- 0.75 vdd, 24 cells, NMOS 200u: 909 fF, -2.5 % / +1.7 %, AM -0.12 %, gate 0.49 to 1.34 V. DCO
  probe: top 4.2135 / 4.2139 / 4.2188, bottom 3.8198 / 3.7562 / 3.8794 GHz (fast 4.4 MHz over
  3.875). With 0.5 Mohm (25 cells, 205u) the drift fell to 0.13 (typ) and 0.6 kHz a ns (slow).

## 5. 0.75 vdd, 25 cells, NMOS 200u x 0.5u, 0.5 Mohm (commit fc73ee1)
`BENCH_JOBS=1 signoff sim signoff/pll.toml blocks --corner typ,slow,fast -D parts=dco_tune,stress
--samples 0` at fc73ee1: range top 4.1960 (slow) / 4.1996 GHz (fast), bottom 3.7433 / 3.8645 GHz;
the MOS gate's peak 1.261 (slow) / 1.374 V (fast), its lowest 0.400 / 0.456 V; fine_over_coarse
1.278 at slow; but fine_step_max 146.3 kHz at fast (138.6 typ), 3 % under the row, against
130.5 kHz before: the MOS's curvature near the trough adds to the fine units' gain
(doc/failures.md). DCO probe of the local step 62 -> 63 at 4.106 GHz (fast, band 33) against the
gate's bias: 146.3 kHz at 0.75 vdd, 141.3 at 0.78, 138.5 at 0.8 (typ band 26: 131.6); with linear
capacitors in the MOS's place, 110.8. One tail finger fewer (63) left it at 146.5 kHz: not the
amplitude.

## 6. 0.8 vdd, 23 cells, NMOS 205u x 0.5u, 0.5 Mohm (chosen, commit 90a82fa)
C-V probe: 922 fF, -2.1 % / +1.2 %, AM -0.08 %, loss 13.6 kohm (today's 10.1), gate 0.55 to
1.38 V. DCO probe: top 4.1897 / 4.1838 / 4.2019,
bottom 3.8027 / 3.7357 / 3.8664 GHz; drift over the first 47 ns -0.3 (slow), +0.1 (typ), +0.6 kHz
a ns (fast). The blocks runs of this design are in doc/attempts/range_ends.md.
