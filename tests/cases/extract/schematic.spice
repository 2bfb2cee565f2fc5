* test schematic of dco_core (names and sizes with a known answer)
.subckt dco_core outp outn tail vss
XM1 outp outn tail vss sg13_lv_nmos w=24u l=0.13u ng=12 m=1
XM2 outn outp tail vss sg13_lv_nmos w=24u l=0.13u ng=12 m=1
XMW1 a g vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=2
XMW2 a g vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XCA0 outp sa0 cap_cmim w=1.78u l=1.78u m=1
XCA1 outp sa1 cap_cmim w=1.78u l=1.78u m=2
XRBP cfp cfb vss rppd w=0.5e-6 l=10e-6 m=1 b=0
.ends
