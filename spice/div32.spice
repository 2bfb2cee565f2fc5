* div32: divide-by-32 of the DCO clock, five TSPC stages in ripple, /4 tap after the second.
* Hand-written SPICE over the leaf cells div2_tspc, div_retime and div_drv (xschem).
*
* .subckt div32 clk rst div divb tap4 vdd_ck vss
*   clk    DCO clock, dco_buf's out (rail to rail)
*   rst    div_rst from the logic (REF-fall domain), high = restart; asynchronous to clk
*   div    /32 output to the detector, rises first on the 12th clk edge after the released one;
*          through div_drv (four inverters), so that its edge at the detector is 26 ps 10-90 %
*          (typ; 35 slow, 20 fast), near REF's, not the last TSPC stage's 100 ps (a slow edge put
*          the detector's tie 23 ps early: doc/failures.md); from the last stage's q to DIV
*          div_drv takes 154 ps (typ; 215 slow, 113 fast), the first edge after a restart included
*   divb   complement of the last stage's q (its qb), not used by the detector
*   tap4   /4 output (qb of the second stage) to clk_buf and the band counter
*   vdd_ck, vss  supplies
*
* Restart (DR-3): rsti = rst at once (asynchronous), released one gate after the second rising clk
* edge that follows the fall of rst (div_retime, two flops: the first may be caught half way). rsti resets every stage to q = 0, qb = 1 with no
* clock edge needed (a ripple divider cannot be reset synchronously: its later stages see no edges).
* After release all stages start from the same state, so the first DIV edge comes a fixed count of
* clk edges later from any state before the reset.
*
* Count: stage k toggles first at clk edge a_k. A stage clocked by the q of the one before toggles
* with it (a_k+1 = a_k); clocked by qb it toggles half a period later (a_k+1 = a_k + 2^k). With
* a_0 = 1: stages 1, 2 and 4 on qb, stage 3 on q give a_4 = 1 + 1 + 2 + 8 = 12, so div first rises
* on the 12th clk edge after the released one, then every 32. The ripple through five stages adds
* about 2 clk periods at typ, and the synchroniser 1 to 2 periods after rst falls, so the first DIV
* edge comes about 16 T (4 ns at 4 GHz) after rst falls: the logic releases rst on REF fall, and
* the edge lands near the next REF rise. Measured: tb/div_bench.py (div_restart_*).
*
* tap4 is qb of the second stage: it rises on the clk edges that are multiples of 4 from the released
* one, as div does (edge 12), but two stages of ripple earlier, so tap4 rises about 0.35 ns (typ;
* 0.25 to 0.5 ns over the corners) before each DIV edge, that is before REF rise and before REF fall
* when locked. clk_en, which the logic changes just after REF fall, then changes in the middle of a
* tap4 cycle, far from its rising edge, where clk_buf's latch closes (DR-5). The tap's duty (about
* 45 %, the TSPC's one-gate difference of rise and fall) is corrected in clk_buf.
*
* Wire loads: estimates (cparasitic) until the divider is drawn; first cut, guess.
.subckt div32 clk rst div divb tap4 vdd_ck vss
XRT  clk rst rsti vdd_ck vss div_retime
XD0  clk  rsti q0   qb0  vdd_ck vss div2_tspc
XD1  qb0  rsti q1   tap4 vdd_ck vss div2_tspc
XD2  tap4 rsti q2   qb2  vdd_ck vss div2_tspc
XD3  q2   rsti q3   qb3  vdd_ck vss div2_tspc
XD4  qb3  rsti q4   divb vdd_ck vss div2_tspc
XDRV q4   div  vdd_ck vss div_drv
* estimated wire loads: clock input 3 fF, stage links 1 fF, reset line 3 fF, outputs 5 fF
XW0  clk  vss cparasitic C=3f
XW1  qb0  vss cparasitic C=1f
XW2  q1   vss cparasitic C=1f
XW8  q2   vss cparasitic C=1f
XW3  qb3  vss cparasitic C=1f
XW4  rsti vss cparasitic C=3f
XW5  tap4 vss cparasitic C=5f
XW6  div  vss cparasitic C=5f
XW9  q4   vss cparasitic C=1f
XW7  divb vss cparasitic C=5f
.ends div32
