* pd_offset: time offset of the bang-bang detector (sa_latch + sr_latch), one mismatch sample
*
* Both inputs reach the detector as in the loop (spice/pll_top.spice). REF: a 50 ohm reference
* source with a 100 ps 0-100 % ramp (the loop bench's source) into ref_buf, with the REF wire's
* 5 fF. DIV: div_drv (div32's DIV driver) with div32's wire loads (1 fF on its input, 5 fF on
* DIV), from a 100 ps 0-100 % ramp `q` that stands for the last TSPC stage's output (75 ps 10-90 %
* typ, 55 fast, 96 slow in div32). The detector's flip point moves with the edges at its inputs
* (about 0.2 ps a ps of ramp difference), and both buffers' output edges move with the corner, so
* ideal edges at the detector would hide the tie the loop sees; each buffer's output edge hardly
* depends on its input's (the tie moved 0.01 ps between 70 and 130 ps q ramps, and at most
* 0.08 ps between 70 and 130 ps source ramps, nominal, at typ, slow and fast).
* The skew is DIV's 50 % crossing minus REF's at the detector's ports, both measured in every run;
* the offset is the skew at which the decision flips: early (DIV first) below it, late above it,
* the mean of the measured skews of the last early and the last late trial, bisected 8 times over
* -10..+10 ps from the first previous decision, then 5 times over +-1.25 ps about that flip from
* the other (the SR latch's hysteresis is +-0.09 ps), each to 0.08 ps, a sixtieth of the +-5 ps
* limit, as 9 and 9 over -20..+20 gave (the CI budget's attempts); a search whose bracket holds
* no flip prints no offset. Steps of at most 5 ps: the
* offset of one sample read 0.663, 0.661, 0.629 and 0.596 ps at 1, 2, 5 and 10 ps (typ,
* doc/attempts/pd_offset.md), under 0.07 ps from 5 ps to 1 ps.
* Run 1 (cyc = 1), once a sample: one whole REF cycle (DIV 100 ps early), then a REF edge with DIV
* aimed at zero skew. It gives the paths' delay difference dq (DIV - REF at the detector for equal
* source times), so that the search aims DIV itself, and the state that a cycle leaves on the
* StrongARM's floating nodes just before the next edge: the tail (about 0.29 V typ, set when REF
* falls with the pair still on; 0.03 V in a plain operating point, which moved the flip 0.16 ps)
* and x1/x2 (about 0.92 V; which is higher follows the decision, so they swap for the other one).
* Runs 2 on (cyc = 0), the search: one REF edge each, from an operating point with REF and DIV
* low, the SR latch set to the previous decision and tail, x1, x2 set to run 1's values by
* initial condition (.ic), in place of a whole reference cycle a trial; `early` is read 1.7 ns
* after the source's edge starts, 1.4 ns after REF at the detector at slow (REF comes 0.2 to
* 0.26 ns after the source; the decision 0.35 ns typ and 0.5 ns slow after REF, longer near the
* flip, where the latch regenerates slowly: doc/failures.md). Each trial checks that `early`
* started in the state it was set to, and the deck prints no offset otherwise.
* The flip point moves slightly with the previous decision, so the search runs once from each
* previous state and offset_ps is their mean. signoff supplies models, corner, seed and cells;
* a run is one mismatch sample and keeps it across alterparam and reset.

.param skew_ps=0
.param pre=1
.param cyc=1
.param dq_ps=0
.param tr_ps=100
.param tq_ps=100
.param t1=0.3n
* the trial edge: after run 1's whole cycle, or at once
.param tt={t1+cyc*8n}
* the floating nodes' state after a cycle (from run 1; xa on the side of the decision's falling
* output). Run 1 starts near it: x1 = x2 = 0 there had M3/M4 pull both outputs down in the
* operating point, which left the latch decided late before its first edge (doc/failures.md)
.param ic_tail={0.25*vdd}
.param ic_xa={0.8*vdd}
.param ic_xb={0.8*vdd}

Vdd vdd 0 {vdd}
* reference source: 0 to vdd in 100 ps (0-100 %), as the loop bench's; 50 ohm source impedance.
* Vsp: run 1's whole cycle (none in the search); Vst: the trial edge; in series
Vsp rsrc rs2 PWL(0 0 {t1} 0 {t1+tr_ps*1p} {cyc*vdd} {t1+4n} {cyc*vdd} {t1+4n+tr_ps*1p} 0)
Vst rs2 0 PWL(0 0 {tt} 0 {tt+tr_ps*1p} {vdd})
Rsrc rsrc ref_in 50
Xrb ref_in ref vdd 0 ref_buf
* the REF wire to the detector, local (as pll_top's: the logic takes REF from its own branch, DR-29)
XWr ref 0 cparasitic C=5f
* q: in run 1's cycle DIV crosses 100 ps before REF (dq taken as 0); at the trial edge it is aimed
* to cross skew_ps after REF (dq later than REF for equal source times)
Vqp q q2 PWL(0 0 {t1+tr_ps*0.5p-100p-tq_ps*0.5p} 0 {t1+tr_ps*0.5p-100p+tq_ps*0.5p} {cyc*vdd}
+ {t1+4n} {cyc*vdd} {t1+4n+tq_ps*1p} 0)
Vqt q2 0 PWL(0 0 {tt+tr_ps*0.5p+skew_ps*1p-dq_ps*1p-tq_ps*0.5p} 0
+ {tt+tr_ps*0.5p+skew_ps*1p-dq_ps*1p+tq_ps*0.5p} {vdd})
Xdrv q div vdd 0 div_drv
* div32's estimated wire loads on the driver's input and on DIV
XWq q 0 cparasitic C=1f
XWd div 0 cparasitic C=5f
Xsa ref div outp outn vdd 0 sa_latch
Xsr outn outp early lateb vdd 0 sr_latch
* the logic's flop input on early
Cflop early 0 2f
* the previous decision (pre = 1: early) and the cycle's state of the floating nodes (run 1's own
* cycle overwrites them)
.ic v(early)={pre*vdd} v(lateb)={(1-pre)*vdd} v(xsa.tail)={ic_tail}
+ v(xsa.x1)={pre*ic_xa+(1-pre)*ic_xb} v(xsa.x2)={pre*ic_xb+(1-pre)*ic_xa}

.control
set num_threads=1
* vectors made before the first tran live in the constant plot and survive every reset
let vh = 0
let dq = 0
let acc = 0
let lo = 0
let hi = 0
let mid = 0
let slo = 0
let shi = 0
let sk = 0
let off = 0
let k = 0
let nk = 0
let bad = 0
let v0 = 0
let vt = 0
let xa = 0
let xb = 0
* run 1: a whole cycle, then the edge at zero skew
tran 0.2p 8.9n 0 5p
let vh = v(vdd)[0]/2
meas tran tdv when v(div)=$&vh rise=2
meas tran trf when v(ref)=$&vh rise=2
meas tran tail0 find v(xsa.tail) at=8.29n
meas tran x10 find v(xsa.x1) at=8.29n
meas tran x20 find v(xsa.x2) at=8.29n
meas tran e0 find v(early) at=8.29n
let dq = (tdv - trf)*1e12
let vt = tail0
let xa = x10
let xb = x20
echo "DIV - REF with equal source times (dq): $&dq ps; after a cycle: tail $&vt V, x1 $&xa V, x2 $&xb V"
* the cycle must have left `early` set (DIV was first)
if e0 < v(vdd)[0]/2
  let bad = 1
end
alterparam dq_ps = $&dq
alterparam ic_tail = $&vt
alterparam ic_xa = $&xa
alterparam ic_xb = $&xb
alterparam cyc = 0
let nk = 8
foreach p 1 0
  alterparam pre = $p
  if $p = 1
    let lo = -10
    let hi = 10
  else
    let lo = off - 1.25
    let hi = off + 1.25
    let nk = 5
  end
  * measured skews of the last early and late trials; far outside the range until set
  let slo = -1000
  let shi = 1000
  let k = 0
  while k < nk
    let mid = (lo+hi)/2
    alterparam skew_ps = $&mid
    reset
    tran 0.2p 2.0n 0 5p
    * the latch must start in the previous decision it was set to
    let v0 = v(early)[0]
    if $p = 1
      if v0 < v(vdd)[0]*0.9
        let bad = 1
      end
    else
      if v0 > v(vdd)[0]*0.1
        let bad = 1
      end
    end
    meas tran tdv when v(div)=$&vh rise=1
    meas tran trf when v(ref)=$&vh rise=1
    let sk = (tdv - trf)*1e12
    let last = length(v(early)) - 1
    let vq = v(early)[last]
    if vq > v(vdd)[last]/2
      let lo = mid
      let slo = sk
    else
      let hi = mid
      let shi = sk
    end
    let k = k + 1
  end
  * a bracket without the flip leaves one side unset
  if slo < -999
    let bad = 1
  end
  if shi > 999
    let bad = 1
  end
  let off = (slo+shi)/2
  echo "previous decision early=$p: flips at $&off ps (DIV - REF, measured)"
  let acc = acc + off/2
end
if bad = 0
  echo "offset_ps = $&acc"
else
  echo "previous decision not set (run 1 or an initial condition): no offset"
end
.endc
.end
