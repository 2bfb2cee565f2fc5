* cfixed case: a dco_core cut down to its tail, and another cell with a line like CF's.
* expect: 0.2 pF -> XCF tail vss cap_cmim w=11.495u l=11.495u m=1 (200.0 fF at typical);
* expect: 0 pF -> the XCF line commented out; the other cell's XCF line unchanged in both.
.subckt dco_core outp outn vbias vdd_dco vss
XM1 outp outn tail vss sg13_lv_nmos w=24u l=0.13u ng=12 m=1
XM2 outn outp tail vss sg13_lv_nmos w=24u l=0.13u ng=12 m=1
XMT tail vbias vss vss sg13_lv_nmos w=96u l=0.5u ng=64 m=1
XCF tail vss cap_cmim w=8u l=8u m=1
.ends
.subckt other tail vss
XCF tail vss cap_cmim w=8u l=8u m=1
.ends
