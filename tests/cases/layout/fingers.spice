* merge_parallel case: written for this test (an extracted netlist's shape)
.subckt blk a b g t vdd vss
X0 a g vss vss sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X2 a g vss vss sg13_lv_nmos ad=30f pd=0.40u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X3 vss g a vss sg13_lv_nmos ad=57f pd=0.68u as=30f ps=0.40u w=0.3u l=0.13u pre_layout=0
X4 b g vss vss sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X5 a g vdd vdd sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0 m=2
X6 a g vdd vdd sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X7 a b cap_cmim l=1.78u w=1.78u
X8 a b cap_cmim l=1.78u w=1.78u
X9 b a cap_cmim l=1.78u w=1.78u
X10 vdd b vss rhigh l=6.8u w=0.5u
X11 vdd b vss rhigh l=6.8u w=0.5u
X12 t g t vss sg13_lv_nmos ad=0.1802p pd=1.74u as=0.17811n ps=1.44568m w=0.53u l=0.53u pre_layout=0
X13 t g t vss sg13_lv_nmos ad=0.1802p pd=1.74u as=0 ps=0 w=0.53u l=0.53u pre_layout=0
Cw0 a b 1.5e-15
.ends blk
