* test extraction of dco_core: Magic's numbers, merged fingers, wiring capacitors
.subckt dco_core outp outn tail vss
X0 tail outn outp vss sg13_lv_nmos ad=0.38p as=0.38p l=0.13u pd=2.38u ps=2.38u w=2u m=8
X1 outp outn tail vss sg13_lv_nmos ad=0.68p as=0.38p l=0.13u pd=4.68u ps=2.38u w=2u m=4
X2 outn outp tail vss sg13_lv_nmos ad=0.38p as=0.38p l=0.13u pd=2.38u ps=2.38u w=2u m=12
X3 outp sa1 cap_cmim l=1.78u w=1.78u m=2
X4 outp sa0 cap_cmim l=1.78u w=1.78u m=1
X5 cfb cfp vss rppd l=10u w=0.5u
X6 a g vss vss sg13_lv_nmos ad=0.57p as=0.57p l=0.13u pd=3.38u ps=3.38u w=3u m=1
X7 vss g a vss sg13_lv_nmos ad=0.19p as=0.19p l=0.13u pd=1.38u ps=1.38u w=1u m=2
Cw0 outp vss 4e-14
Cw1 outp outn 1e-14
Cw2 outn vss 3e-14
Rfloat0 net_x 0 1e15
.ends dco_core
