* div32: divide-by-32 of the DCO clock, five TSPC stages in ripple, /4 tap after the second.
* Hand-written SPICE over the leaf cells div2_tspc, div2_tspc_rs, div2_tspc_rsh, div_retime and
* div_drv (xschem).
*
* .subckt div32 clk rst sel0 sel1 sel2 div divb tap4 vdd_ck vss
*   clk    DCO clock, dco_buf's out (rail to rail)
*   rst    div_rst from the logic (REF-fall domain), high = restart; asynchronous to clk
*   sel0..2  div_sel from the logic, static: the reset state of stages 0..2 (below); the logic
*          moves them only while rst is high
*   div    /32 output to the detector, rises first on the 12th clk edge after the released one
*          (landing index 3); through div_drv (four inverters), so that its edge at the detector
*          is 26 ps 10-90 % (typ; 35 slow, 20 fast), near REF's, not the last TSPC stage's 100 ps
*          (a slow edge put the detector's tie 23 ps early: doc/failures.md); from the last
*          stage's q to DIV div_drv takes 154 ps (typ; 215 slow, 113 fast), the first edge after
*          a restart included
*   divb   complement of the last stage's q (its qb), not used by the detector
*   tap4   /4 output (qb of the second stage) to clk_buf and the band counter
*   vdd_ck, vss  supplies
*
* Restart (DR-3): rsti = rst at once (asynchronous), released one gate after the second rising clk
* edge that follows the fall of rst (div_retime, two flops: the first may be caught half way).
* rsti resets every stage with no clock edge needed (a ripple divider cannot be reset
* synchronously: its later stages see no edges): stages 3 and 4 to q = 0, qb = 1; stage k of 0..2
* to q = sel_k. After release all stages start from the same state, so the first DIV edge comes a
* fixed count of clk edges later from any state before the reset.
*
* Count: stage k toggles first at clk edge a_k. A stage clocked by the q of the one before toggles
* with it (a_k+1 = a_k); clocked by qb it toggles half a period later (a_k+1 = a_k + 2^k). With
* a_0 = 1: stages 1, 2 and 4 on qb, stage 3 on q give a_4 = 1 + 1 + 2 + 8 = 12, so div first rises
* on the 12th clk edge after the released one, then every 32. The ripple through five stages adds
* about 2 clk periods at typ, and the synchroniser 1 to 2 periods after rst falls, so the first DIV
* edge comes about 16 T (4 ns at 4 GHz) after rst falls: the logic releases rst on REF fall, and
* the edge lands near the next REF rise. Measured: tb/div_bench.py (div_restart_*).
*
* Landing (DR-25): a stage reset to q = 1 (qb = 0) gives its clock's next stage a rising edge at its
* own first toggle. Stage 0 set: stage 1 toggles at edge 1, not 2, so every later stage one edge
* earlier; stage 1 set: tap4 rises at its first toggle, so stage 2 toggles 2 edges earlier; stage 2
* set: q2 falls at its first toggle, so stage 3 waits 4 edges more. Landing index
* n = 3 - sel0 - 2 sel1 + 4 sel2 (0..7): the first DIV edge after the release comes n - 3 clk
* edges from index 3's (sel 000, div2_tspc's state; every index once):
*     n      0    1    2    3    4    5    6    7
*     sel2   0    0    0    0    1    1    1    1
*     sel1   1    1    0    0    1    1    0    0
*     sel0   1    0    1    0    1    0    1    0
* Measured (signoff sim signoff/pll.toml blocks --corner C -D parts=div_landing, every index in one
* transient; doc/cpu_budget.md): the first DIV edge n - 3 cycles from index 3's within 0.003 cycle
* at typ and fast, 0.008 at slow.
* Stage 0 runs on clk through the reset (div2_tspc_rs: the set holds x low, so y stays precharged
* and o is pulled low at each clk-high half); stages 1 and 2 see their clocks held, high where the
* stage before resets to q = 0 and low where it sets to q = 1 (div2_tspc_rsh: y held high, o and x
* held low, at either level). The contention while held (reset: y against the precharge; set: x
* against M1, M2), largest over the indices: y 0.37, 0.36, 0.46 V and x 0.22, 0.21, 0.27 V at typ,
* slow and fast (while held only: y drives M7 and M9, whose series partner M8 is off with clk low).
*
* tap4 is qb of the second stage: it rises on the clk edges that are multiples of 4 from the released
* one, as div does (edge 12), but two stages of ripple earlier, so tap4 rises about 0.5 ns (typ,
* tap4_lead_ps 498.5 at 41a7648) before each DIV edge, that is before REF rise and before REF fall
* when locked. The select does not move that phase: stage 2 toggles on tap4's rises, and stages 3, 4
* and div_drv follow stage 2, so every DIV rise, at any index, is one tap4 rise delayed by the same
* ripple (div_landing: land_tap4_lead_*). clk_en, which the logic changes just after REF fall, then
* changes where it did at index 3, in the middle of a tap4 cycle, far from its rising edge, where
* clk_buf's latch closes (DR-5): its margin is the half tap4 cycle less the logic's delay from its
* REF branch's fall (the loop bench's ref_logic_fall_delay_ps against the detector's REF) and its
* clock-to-output, the flow's to hold. Through a reset tap4 is held, high at sel1 = 0 and low at
* sel1 = 1: a restart comes with clk_en low (ACQUIRE), so the fabric clock sees neither. The tap's
* duty (about 45 %, the TSPC's one-gate difference of rise and fall) is corrected in clk_buf.
*
* Wire loads: estimates (cparasitic) until the divider is drawn; first cut, guess. sel0..2 are
* static: none.
.subckt div32 clk rst sel0 sel1 sel2 div divb tap4 vdd_ck vss
XRT  clk rst rsti vdd_ck vss div_retime
XD0  clk  rsti sel0 q0   qb0  vdd_ck vss div2_tspc_rs
XD1  qb0  rsti sel1 q1   tap4 vdd_ck vss div2_tspc_rsh
XD2  tap4 rsti sel2 q2   qb2  vdd_ck vss div2_tspc_rsh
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
