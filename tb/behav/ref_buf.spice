* ref_buf (behavioural stand-in, tb/behav: for the quick loop and the settling run only, never product)
* Same name and ports as the real cell: the reference through a four-section RC ladder (each
* section R = 1 kohm, C = beh_ref_td / 7.73k: Elmore delay 10 RC = beh_ref_td / 0.773, a .param of the deck,
* the real cell's delay measured in the loop deck of the same run, or a default in the quick loop),
* restored to the rails by a tanh of the ladder's output about vdd/2 (a real-ish edge, about 25 ps
* 10-90 % from the deck's 100 ps source ramp at 160 ps). The ladder's middle crossing comes at 0.773
* of its Elmore delay for that ramp (measured in the quick loop), so the delay from REF's source to
* `ref` is near beh_ref_td; every deck measures it, and places REF by what it measured. A linear ladder keeps
* an edge's timing between time points (an ideal line stalled a closed run, and a sharp timer
* put the edges on the time grid: doc/failures.md). The input loads the source with 3 fF, about
* the real first inverter's gate. Output from an ideal source (no supply current).
.subckt ref_buf ref_in ref vdd_ck vss
cin ref_in vss 3f
bs s vss v = v(ref_in,vss) / v(vdd_ck,vss)
r1 s l1 1k
c1 l1 vss {beh_ref_td / 7.73k}
r2 l1 l2 1k
c2 l2 vss {beh_ref_td / 7.73k}
r3 l2 l3 1k
c3 l3 vss {beh_ref_td / 7.73k}
r4 l3 l4 1k
c4 l4 vss {beh_ref_td / 7.73k}
bo ref vss v = 0.5 * v(vdd_ck,vss) * (1 + tanh((v(l4,vss) - 0.5) / 0.12))
.ends ref_buf
