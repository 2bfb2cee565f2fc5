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

## The design in brief

| Block | First cut (reasons beside each device in its schematic) |
|---|---|
| coil (spice/coil.spice) | 2.0 nH differential pi model, series R for Q = `coil_q` at 4 GHz, 35 fF substrate C to a 25 ohm shield at each end; the one network of ideal elements |
| dco_core | cross-coupled NMOS pair, 3.2 mA tail mirrored 64:1 from the bias, MOS fixed tank capacitance, 7-bit binary cap_cmim coarse bank of unit cells with per-bit switches, Cfixed and 64 MOS fine units on the tail node, each with its own line driver |
| bias_mirror | 50 uA diode, 200 kohm and 2 pF filter to the tail gate |
| dco_buf | AC-coupled self-biased inverter chain, tapered for the divider's load |
| div2_tspc, div_retime, div32 | five TSPC stages in ripple with an asynchronous reset to one state, the release retimed by two flops on the DCO clock (DR-3); /4 tap after the second stage |
| clk_buf | delay-based duty stretch, glitch-free enable latch, tapered inverters into 0.5 pF |
| sa_latch, sr_latch | StrongARM arbiter comparing DIV with REF in one matched pair, clocked by REF; PMOS-set SR latch holding `early` through REF fall (DR-4) |
| logic (rtl/) | pi_filter (integrator with 8 fractional bits, gains set in ps a cycle from the measured fine gain, gear shift after a count of sign reversals, preset mode) and therm_dec (8 x 8 row and column) on REF fall, co-simulated in the transistor deck through d_cosim (Icarus) |

The loop bench (tb/loop.py) takes its presets in an open-loop segment of the same transistor deck
(DR-6), then closes the loop from a 20 ps phase error of each sign for 80 reference cycles; lock is
the first cycle after which the error at the detector's inputs stays within +-2.5 ps of its mean
over the last 16 cycles.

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
