* dco: the DCO level of tailtrim-fabric, hand-written: dco_core + coil + bias_mirror.
* Port order (MSB first, bracket-free net names):
*   outp outn coarse6 coarse5 ... coarse0 cclk fine63 fine62 ... fine0 iref vdd_dco vss
* outp/outn: tank nodes (load them with dco_buf); coarse6..0: binary band code, logic levels 0/vdd;
* cclk: the coarse latch's clock (transparent while high; a bench with static codes ties it high);
* fine63..0: thermometer lines, code n = fine0..fine(n-1) high (a high line turns its unit off);
* iref: 800 uA into the bias mirror (sink to vss); vdd_dco: core supply and the coil's centre tap.
* Needs spice/coil.spice and the leaf cells dco_core and bias_mirror (build/netlist) included before it.
.subckt dco outp outn coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 cclk
+ fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 
+ fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 
+ fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 
+ fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ iref vdd_dco vss
Xcore outp outn vbias coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 cclk
+ fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 
+ fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 
+ fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 
+ fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ vdd_dco vss dco_core
Xcoil outp outn vdd_dco coil
Xbias iref vbias vdd_dco vss bias_mirror
.ends dco
