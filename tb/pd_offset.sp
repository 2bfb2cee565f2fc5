* pd_offset: time offset of the bang-bang detector (sa_latch + sr_latch), one mismatch sample
*
* DIV is driven as in the loop: div_drv (div32's DIV driver, four inverters) with div32's wire
* loads (1 fF on its input, 5 fF on DIV), from a 100 ps 0-100 % ramp `q` that stands for the last
* TSPC stage's output (75 ps 10-90 % typ, 55 fast, 96 slow in div32). The detector's flip point
* moves with DIV's edge (its input stage switches later on a slower edge, about 0.2 ps a ps of
* ramp), and div_drv's edge moves with the corner (26 ps 10-90 % typ, 35 slow, 20 fast), so an
* ideal DIV ramp would hide the offset the loop sees; div_drv's own edge hardly depends on its
* input's (the tie moves 0.01 ps between 70 and 130 ps ramps), and the mean offset here is within
* 0.1 ps of the nominal tie with the whole div32 chain (doc/attempts/pd_offset.md). REF is the 40 ps 0-100 % ramp
* of the loop bench.
* The skew is DIV's 50 % crossing minus REF's, both measured in every run; the offset is the skew
* at which the decision flips: early (DIV first) below it, late above it, the mean of the measured
* skews of the last early and the last late trial. A first run measures div_drv's delay (dq), so
* that the search aims DIV itself; then a bisection of 9 iterations over -20..+20 ps (resolution
* 0.08 ps, a sixtieth of the +-5 ps limit; 12 iterations cost a third more of CI's time for
* nothing the row reads). (A 3 ns trial cycle in place of 8 ns ended some runs in 'timestep too
* small' at the stop time.) Steps of at most 5 ps: the offset of one sample read 0.663, 0.661,
* 0.629 and 0.596 ps at 1, 2, 5 and 10 ps (typ), and 5 ps takes 20 s a sample, 2 ps 42 s.
* Each trial is two REF cycles at 125 MHz: the first sets the SR latch (DIV 100 ps early or
* late), the second is the trial edge; `early` is read 1.4 ns after it, before REF falls.
* The flip point moves slightly with the previous decision, so the search runs once from each
* previous state and offset_ps is their mean. signoff supplies models, corner, seed and cells;
* a run is one mismatch sample and keeps it across alterparam and reset.

.param skew_ps=0
.param pre=1
.param dq_ps=0
.param tr_ps=40
.param tq_ps=100
.param t1=0.5n
.param t2=8.5n

Vdd vdd 0 {vdd}
* REF: 50 % crossings at t1 + tr/2 and t2 + tr/2
Vref ref 0 PWL(0 0 {t1} 0 {t1+tr_ps*1p} {vdd} {t1+4n} {vdd} {t1+4n+tr_ps*1p} 0
+ {t2} 0 {t2+tr_ps*1p} {vdd})
* q: aimed so that DIV (dq later) crosses 100 ps before (pre=1) or after (pre=0) REF in the first
* cycle, falls after REF falls, and crosses skew_ps after REF in the trial cycle
Vq q 0 PWL(0 0 {t1+tr_ps*0.5p-(2*pre-1)*100p-dq_ps*1p-tq_ps*0.5p} 0
+ {t1+tr_ps*0.5p-(2*pre-1)*100p-dq_ps*1p+tq_ps*0.5p} {vdd} {t1+4n} {vdd} {t1+4n+tq_ps*1p} 0
+ {t2+tr_ps*0.5p+skew_ps*1p-dq_ps*1p-tq_ps*0.5p} 0 {t2+tr_ps*0.5p+skew_ps*1p-dq_ps*1p+tq_ps*0.5p} {vdd})

Xdrv q div vdd 0 div_drv
* div32's estimated wire loads on the driver's input and on DIV
XWq q 0 cparasitic C=1f
XWd div 0 cparasitic C=5f
Xsa ref div outp outn vdd 0 sa_latch
Xsr outn outp early lateb vdd 0 sr_latch
* the logic's flop input on early
Cflop early 0 2f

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
* div_drv's delay at this corner and sample: DIV's trial crossing with dq = 0, skew = 0
tran 0.2p 9.9n 0 5p
let vh = v(vdd)[0]/2
meas tran tdv when v(div)=$&vh rise=2
meas tran trf when v(ref)=$&vh rise=2
let dq = (tdv - trf)*1e12
echo "div_drv delay: $&dq ps"
alterparam dq_ps = $&dq
foreach p 1 0
  alterparam pre = $p
  let lo = -20
  let hi = 20
  * measured skews of the last early and late trials; far outside the range until set
  let slo = -1000
  let shi = 1000
  let k = 0
  while k < 9
    let mid = (lo+hi)/2
    alterparam skew_ps = $&mid
    reset
    tran 0.2p 9.9n 0 5p
    meas tran tdv when v(div)=$&vh rise=2
    meas tran trf when v(ref)=$&vh rise=2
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
  let off = (slo+shi)/2
  echo "previous decision early=$p: flips at $&off ps (DIV - REF, measured)"
  let acc = acc + off/2
end
echo "offset_ps = $&acc"
.endc
.end
