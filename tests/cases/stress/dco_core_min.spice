* A cut-down dco_core for the stress tests: the devices the part reads, with the terminals of the
* real cell (pair: drain on one tank node, gate on the other, source on the tail; fixed MOS
* capacitors: gate on their own node, in series with a cap_cmim from the tank node and biased
* through rppd, the rest at vss; cfb's decoupling MOS, gate on cfb; fine units: source and drain
* on the tail; the coarse bank: each bit's series switch, shunts and ties, the followers and
* their sinks).
.subckt dco_core outp outn vbias coarse0 cclk fine63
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
XMS0 sa0 cg0 sb0 vss sg13_lv_nmos w=5u l=0.13u ng=1 m=1
XMA0 sa0 cg0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMB0 sb0 cg0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMUA0 sa0 cg0 tpp0 tpp0 sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMUB0 sb0 cg0 tpn0 tpn0 sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMS1 sa1 cg1 sb1 vss sg13_lv_nmos w=5u l=0.13u ng=1 m=2
XMA1 sa1 cg1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2
XMB1 sb1 cg1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2
XMUA1 sa1 cg1 tpp1 tpp1 sg13_lv_pmos w=1u l=0.13u ng=1 m=2
XMUB1 sb1 cg1 tpn1 tpn1 sg13_lv_pmos w=1u l=0.13u ng=1 m=2
XMS2 sa2 cg2 sb2 vss sg13_lv_nmos w=5u l=0.13u ng=1 m=4
XMA2 sa2 cg2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4
XMB2 sb2 cg2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4
XMUA2 sa2 cg2 tpp2 tpp2 sg13_lv_pmos w=1u l=0.13u ng=1 m=4
XMUB2 sb2 cg2 tpn2 tpn2 sg13_lv_pmos w=1u l=0.13u ng=1 m=4
XMS3 sa3 cg3 sb3 vss sg13_lv_nmos w=5u l=0.13u ng=1 m=8
XMA3 sa3 cg3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8
XMB3 sb3 cg3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8
XMUA3 sa3 cg3 tpp3 tpp3 sg13_lv_pmos w=1u l=0.13u ng=1 m=8
XMUB3 sb3 cg3 tpn3 tpn3 sg13_lv_pmos w=1u l=0.13u ng=1 m=8
XMS4 sa4 cg4 sb4 vss sg13_lv_nmos w=5u l=0.13u ng=1 m=16
XMA4 sa4 cg4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16
XMB4 sb4 cg4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16
XMUA4 sa4 cg4 tpp4 tpp4 sg13_lv_pmos w=1u l=0.13u ng=1 m=16
XMUB4 sb4 cg4 tpn4 tpn4 sg13_lv_pmos w=1u l=0.13u ng=1 m=16
XMS5 sa5 cg5 sb5 vss sg13_lv_nmos w=5u l=0.13u ng=1 m=32
XMA5 sa5 cg5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=32
XMB5 sb5 cg5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=32
XMUA5 sa5 cg5 tpp5 tpp5 sg13_lv_pmos w=1u l=0.13u ng=1 m=32
XMUB5 sb5 cg5 tpn5 tpn5 sg13_lv_pmos w=1u l=0.13u ng=1 m=32
XMS6 sa6 cg6 sb6 vss sg13_lv_nmos w=5u l=0.13u ng=1 m=64
XMA6 sa6 cg6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=64
XMB6 sb6 cg6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=64
XMUA6 sa6 cg6 tpp6 tpp6 sg13_lv_pmos w=1u l=0.13u ng=1 m=64
XMUB6 sb6 cg6 tpn6 tpn6 sg13_lv_pmos w=1u l=0.13u ng=1 m=64
XMVFP0 vdd_dco outp tpp0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMVFN0 vdd_dco outn tpn0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMVSP0 tpp0 vbias vss vss sg13_lv_nmos w=0.15u l=0.8u ng=1 m=1
XMVSN0 tpn0 vbias vss vss sg13_lv_nmos w=0.15u l=0.8u ng=1 m=1
XMVFP1 vdd_dco outp tpp1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2
XMVFN1 vdd_dco outn tpn1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2
XMVSP1 tpp1 vbias vss vss sg13_lv_nmos w=0.15u l=0.8u ng=1 m=2
XMVSN1 tpn1 vbias vss vss sg13_lv_nmos w=0.15u l=0.8u ng=1 m=2
XMVFP2 vdd_dco outp tpp2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4
XMVFN2 vdd_dco outn tpn2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4
XMVSP2 tpp2 vbias vss vss sg13_lv_nmos w=0.15u l=0.8u ng=1 m=4
XMVSN2 tpn2 vbias vss vss sg13_lv_nmos w=0.15u l=0.8u ng=1 m=4
XMVFP3 vdd_dco outp tpp3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8
XMVFN3 vdd_dco outn tpn3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8
XMVSP3 tpp3 vbias vss vss sg13_lv_nmos w=0.15u l=0.8u ng=1 m=8
XMVSN3 tpn3 vbias vss vss sg13_lv_nmos w=0.15u l=0.8u ng=1 m=8
XMVFP4 vdd_dco outp tpp4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16
XMVFN4 vdd_dco outn tpn4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16
XMVSP4 tpp4 vbias vss vss sg13_lv_nmos w=0.15u l=0.8u ng=1 m=16
XMVSN4 tpn4 vbias vss vss sg13_lv_nmos w=0.15u l=0.8u ng=1 m=16
XMVFP5 vdd_dco outp tpp5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=32
XMVFN5 vdd_dco outn tpn5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=32
XMVSP5 tpp5 vbias vss vss sg13_lv_nmos w=0.15u l=0.8u ng=1 m=32
XMVSN5 tpn5 vbias vss vss sg13_lv_nmos w=0.15u l=0.8u ng=1 m=32
XMVFP6 vdd_dco outp tpp6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=64
XMVFN6 vdd_dco outn tpn6 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=64
XMVSP6 tpp6 vbias vss vss sg13_lv_nmos w=0.15u l=0.8u ng=1 m=64
XMVSN6 tpn6 vbias vss vss sg13_lv_nmos w=0.15u l=0.8u ng=1 m=64
.ends
