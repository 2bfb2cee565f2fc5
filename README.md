# tailtrim-fabric: 4.0 GHz LC all-digital PLL for a switch-fabric clock

A 4.0 GHz LC all-digital phase-locked loop that clocks the switching fabric of a network-switch
ASIC, in IHP SG13G2 with sg13_lv devices at 1.2 V +-5 %, -40 to 110 C. A 125 MHz reference is
multiplied by 32 in a class-B NMOS LC DCO, tuned coarsely by a 7-bit binary cap_cmim bank and finely
by 64 MOS units on the tail node (desensitised tail-capacitance tuning); a TSPC chain divides it, a
StrongARM bang-bang detector compares it with the reference, and a digital proportional-integral
filter at 125 MHz closes the loop. The fabric clock is the divide-by-4 tap, 1.0 GHz into 0.5 pF.

```
ref_clk 125 MHz --+-------------------------------> bbpd: sa_latch + sr_latch <-- div, divb --+
                  |                                       | early (held to REF fall)          |
                  +--> logic, clocked on REF fall <-------+   pi_filter, therm_dec            |
                         | coarse[6:0] fine[63:0] div_rst                                    |
                         v        v                                                          |
iref 50 uA --> bias_mirror --> dco_core == coil (pi) ==> dco_buf --> div2 --> div2 --+--> div2 x3
                                                                                    |  (div32)
                                                                  /4 tap -----------+--> clk_buf --> clk_fabric 1 GHz, 0.5 pF
```

## Results

<!-- results:begin -->
No run has been recorded here yet.
<!-- results:end -->

Open items (rows not met, and parts of the specification not built yet) are listed, each with its
reason, in `signoff/pending`; CI prints that list.

## Sign-off

`signoff` is a tool this project needs: `signoff run signoff/pll.toml` judges every row of the
specification (the locked limits in `signoff/pll.limits.toml`, included by `signoff/pll.toml`) at
every corner. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything
that failed is on the pending list, which is not a sign-off.

## Use

On a fresh machine of this kind, two commands do all the set-up and the work:

    make loop     # the main job: the whole loop on transistors at typical; prints lock_cycles, writes docs/plots/lock_transient.png
    make check    # the tests: netlists, RTL bench, behavioural loop, signoff run, pending list

`make netlist` writes the leaf cells' SPICE from xschem into build/netlist/.

## Where things are

| Folder | What |
|---|---|
| xschem/ | leaf cells: dco_core, bias_mirror, dco_buf, div2_tspc, div_retime, clk_buf, sa_latch, sr_latch |
| spice/ | the levels above: coil (pi model), dco, div32, pll_top |
| rtl/ | product logic in SystemVerilog: pi_filter, therm_dec, and the d_cosim wrapper |
| tb/ | benches and their scripts (blocks, loop, RTL bench, behavioural loop) |
| model/ | loop model used to choose the gains |
| signoff/ | configuration, locked limits, pending list |
| docs/ | review table, design failures, attempts, plots |
