# cover_low (at most 3.9 GHz, every corner) on the drawn core: attempts

The row is the bottom of the unbroken coverage around 4.0 GHz; DR-17 asks 25 MHz more (3.875 GHz).
On the schematic it was met at every corner (3.8927 GHz at fast, bash .ci/run at 7e5ee8b). On the
extracted core (doc/attempts/recentre.md, each with its command and commit):

1. Multi-finger bank, 19 fixed cells (37253aa), typ only: band 127 3.8434 GHz at fine 32, but
   holes at the carries (4.0 GHz in one): coverage broken; slow and fast not run.
2. Unit-cell bank, 7 fixed cells (uncommitted tree before d08f1ef), typ only: range_bottom
   3.8994 GHz (over 3.875 at typ already).
3. Unit-cell bank, 8 fixed cells (d08f1ef): range_bottom 3.8480 typ, 3.7613 slow, 3.9330 GHz
   fast: missed at fast.
4. The same with the tail mended and the extraction's false tail junction gone (2e3be16):
   3.8560 typ, 3.7662 slow, 3.9403 GHz fast: missed at fast (the bank's bottom; span at fast 217
   MHz against 336 at slow).

What it needs: about 90 MHz more span at typ, or the fixed capacitance's MOS compensation back
(19 to 23 cells), which needs the bank's tank wiring (434 to 496 fF a node) cut to about the
first layout's 150 fF (recentre.md, "Not done").
