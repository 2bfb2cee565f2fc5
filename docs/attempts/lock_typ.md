# lock_typ (at most 40 reference cycles at typical, the worse of both signs): attempts

Each attempt is the loop bench (tb/loop.py) on the whole transistor deck at typ, the logic in
d_cosim; presets from the open-loop segment of the same deck.

1. First closure on transistors (commit 5906a80, `signoff sim build/dev/lead.toml loop --corner
   typ`, every leaf cell): presets band 56, fine 33, residual 0.375 unit, fine gain 106.6 kHz a
   unit. The +20 ps run started from +32.9 ps (not 20) and drifted in as expected (about 1 ps a
   cycle at beta_acq 3), but at cycle 16 (2.2 ps of error) DIV crossed its threshold twice within
   7 ps and the bench stopped: the arbiter's kickback on the unbuffered TSPC output (docs/failures.md,
   sa_latch). No lock figure.
2. Matched two-inverter buffers on DIV and REF inside sa_latch (commit 4c18b76), vdd_ck through
   1 ohm and 20 pF in the deck (commit b79f9ba); run inside the clean-clone CI run: see below.
