* A cut-down dco_core for the stress tests: the devices the part reads, with the terminals of the
* real cell (pair: drain on one tank node, gate on the other, source on the tail; fixed MOS
* capacitors: gate on their own node, in series with a cap_cmim from the tank node and biased
* through rppd, the rest at vss; cfb's decoupling MOS, gate on cfb; fine units: source and drain
* on the tail).
.subckt dco_core outp outn vbias coarse0 fine63
+ fine0 vdd_dco vss
XM1 outp outn tail vss sg13_lv_nmos w=24u l=0.13u ng=12 m=1
XM2 outn outp tail vss sg13_lv_nmos w=24u l=0.13u ng=12 m=1
XMT tail vbias vss vss sg13_lv_nmos w=96u l=0.5u ng=64 m=1
XCSP outp cfp cap_cmim w=10u l=10u m=25
XCSN outn cfn cap_cmim w=10u l=10u m=25
XMCP vss cfp vss vss sg13_lv_nmos w=200u l=0.5u ng=40 m=1
XMCN vss cfn vss vss sg13_lv_nmos w=200u l=0.5u ng=40 m=1
XRBP cfp cfb vss rppd w=0.5e-6 l=10e-6 m=1 b=0
XRBN cfn cfb vss rppd w=0.5e-6 l=10e-6 m=1 b=0
XMCB vss cfb vss vss sg13_lv_nmos w=50u l=10u ng=5 m=16
XMF[0] tail fg0 tail vss sg13_lv_nmos w=0.53u l=0.53u ng=1 m=1
XMF[63] tail fg63 tail vss sg13_lv_nmos w=0.53u l=0.53u ng=1 m=1
.ends
