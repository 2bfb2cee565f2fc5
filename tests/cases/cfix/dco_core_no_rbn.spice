* test netlist: the fixed capacitance bias with no RBN on cfb
.subckt dco_core outp outn vdd_dco vss
XCSP outp cfp cap_cmim w=10e-6 l=10e-6 m=23
XMCP vss cfp vss vss sg13_lv_nmos w=205u l=0.5u ng=40 m=1
XRBP cfp cfb vss rppd w=0.5e-6 l=5e-6 m=1 b=0
XRBN cfn cfx vss rppd w=0.5e-6 l=5e-6 m=1 b=0
XRD1 vdd_dco cfb vss rhigh w=0.5e-6 l=6.8e-6 m=1 b=0
XRD2 cfb vss vss rhigh w=0.5e-6 l=27.2e-6 m=1 b=0
.ends
.subckt other a b
XRBP a cfb vss rppd w=0.5e-6 l=5e-6 m=1 b=0
.ends
