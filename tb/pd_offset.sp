* pd_offset: time offset of the bang-bang detector (sa_latch + sr_latch), one mismatch sample
*
* The skew is DIV's 50 % crossing minus REF's (both 40 ps linear ramps, rail to rail); the
* offset is the skew at which the decision flips: early (DIV first) below it, late above it.
* Bisection over a fixed count of 9 iterations from -20..+20 ps (resolution 0.08 ps, a sixtieth
* of the +-5 ps limit; 12 iterations cost a third more of CI's time for nothing the row reads).
* The 40 ps DIV ramp stands for the loop's DIV, which div_drv gives about 33 ps 10-90 % (typ).
* (A 3 ns trial cycle in place of 8 ns ended some runs in 'timestep too small' at the stop time.)
* Each trial is two REF cycles at 125 MHz: the first sets the SR latch (DIV 100 ps early or
* late), the second is the trial edge; `early` is read 1.4 ns after it, before REF falls.
* The flip point moves slightly with the previous decision, so the search runs once from each
* previous state and offset_ps is their mean. signoff supplies models, corner, seed and cells;
* a run is one mismatch sample and keeps it across alterparam and reset.

.param skew_ps=0
.param pre=1
.param tr_ps=40
.param t1=0.5n
.param t2=8.5n

Vdd vdd 0 {vdd}
Vref ref 0 PWL(0 0 {t1} 0 {t1+tr_ps*1p} {vdd} {t1+4n} {vdd} {t1+4n+tr_ps*1p} 0
+ {t2} 0 {t2+tr_ps*1p} {vdd})
* DIV: first edge 100 ps early (pre=1) or late (pre=0), falls with REF, then the trial edge
Vdiv div 0 PWL(0 0 {t1-(2*pre-1)*100p} 0 {t1-(2*pre-1)*100p+tr_ps*1p} {vdd} {t1+4n} {vdd}
+ {t1+4n+tr_ps*1p} 0 {t2+skew_ps*1p} 0 {t2+skew_ps*1p+tr_ps*1p} {vdd})

Xsa ref div outp outn vdd 0 sa_latch
Xsr outn outp early lateb vdd 0 sr_latch
* the logic's flop input on early
Cflop early 0 2f

.control
set num_threads=1
let acc = 0
foreach p 1 0
  alterparam pre = $p
  let lo = -20
  let hi = 20
  let k = 0
  while k < 9
    let mid = (lo+hi)/2
    alterparam skew_ps = $&mid
    reset
    tran 0.2p 9.9n 0 2p
    let last = length(v(early)) - 1
    let vq = v(early)[last]
    if vq > v(vdd)[last]/2
      let lo = mid
    else
      let hi = mid
    end
    let k = k + 1
  end
  let off = (lo+hi)/2
  echo "previous decision early=$p: flips at $&off ps"
  let acc = acc + off/2
end
echo "offset_ps = $&acc"
.endc
.end
