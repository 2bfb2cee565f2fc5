v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ref_buf: buffers the 125 MHz reference into the detector and the logic, with the same four stages as div_drv,} -500 -460 0 0 0.3 0.3 {}
T {so that REF and DIV reach the detector with edges that track over corners (the tie moves about 0.2 ps per ps of} -500 -430 0 0 0.2 0.2 {}
T {edge difference, DR-10). Input from the reference source through its own impedance (50 ohm in the benches).} -500 -410 0 0 0.2 0.2 {}
T {div_drv's four stages, scaled: REF carries about 76 fF (sa_latch's tail and precharge gates and REF input stage, the wire; the logic takes its own copy of this cell, DR-29)} -500 -390 0 0 0.2 0.2 {}
T {against DIV's 29 fF, so each stage is 2 to 4 times div_drv's. div_drv's own sizes here gave REF 40 ps (10-90 %) against DIV's 27 and tied} -500 -370 0 0 0.2 0.2 {}
T {4.1 ps typ, 5.8 slow (doc/failures.md). These give REF / DIV 26.2 / 26.3 ps typ, 35.1 / 35.2 slow, 20.1 / 20.0 fast and a tie of +0.27, +0.24, +0.23 ps} -500 -350 0 0 0.2 0.2 {}
T {(signoff sim build/dev/pd.toml blocks --corner C -D parts=detector: pd_ref_edge_ps, pd_div_edge_ps, pd_tie_ps; working tree at 6344c8c, uncommitted).} -500 -330 0 0 0.2 0.2 {}
C {devices/ipin.sym} -460 -260 0 0 {name=p1 lab=ref_in}
C {devices/opin.sym} -380 -260 0 0 {name=p2 lab=ref}
C {devices/iopin.sym} -460 -230 0 0 {name=p3 lab=vdd_ck}
C {devices/iopin.sym} -460 -200 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l1 lab=vdd_ck}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l2 lab=ref_in}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l3 lab=d1}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l4 lab=vdd_ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=d1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=ref_in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
T {MP1/MN1: first gate, 4u/2u: twice div_drv's area, so its Vt mismatch term is 0.7x; 6 fF on the 50 ohm source (0.3 ps); P twice N for a mid threshold} -100 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -150 0 0 {name=MP2 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -180 0 1 {name=l9 lab=vdd_ck}
C {devices/lab_pin.sym} 230 -150 0 0 {name=l10 lab=d1}
C {devices/lab_pin.sym} 270 -120 0 1 {name=l11 lab=d2}
C {devices/lab_pin.sym} 270 -150 0 1 {name=l12 lab=vdd_ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=MN2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l13 lab=d2}
C {devices/lab_pin.sym} 230 0 0 0 {name=l14 lab=d1}
C {devices/lab_pin.sym} 270 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 270 0 0 1 {name=l16 lab=vss}
T {MP2/MN2: 12u/6u, fan-out 3} 150 -225 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -150 0 0 {name=MP3 l=0.13u w=36u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -180 0 1 {name=l17 lab=vdd_ck}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l18 lab=d2}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l19 lab=d3}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l20 lab=vdd_ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MN3 l=0.13u w=18u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l21 lab=d3}
C {devices/lab_pin.sym} 480 0 0 0 {name=l22 lab=d2}
C {devices/lab_pin.sym} 520 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 520 0 0 1 {name=l24 lab=vss}
T {MP3/MN3: 36u/18u, fan-out 3} 400 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -150 0 0 {name=MP4 l=0.13u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -180 0 1 {name=l25 lab=vdd_ck}
C {devices/lab_pin.sym} 730 -150 0 0 {name=l26 lab=d3}
C {devices/lab_pin.sym} 770 -120 0 1 {name=l27 lab=ref}
C {devices/lab_pin.sym} 770 -150 0 1 {name=l28 lab=vdd_ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=MN4 l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -30 0 1 {name=l29 lab=ref}
C {devices/lab_pin.sym} 730 0 0 0 {name=l30 lab=d3}
C {devices/lab_pin.sym} 770 30 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 770 0 0 1 {name=l32 lab=vss}
T {MP4/MN4: 96u/48u, fan-out 2.7, drives REF's 76 fF with DIV's edge (24u/12u gave 40 ps against 27); 4u fingers (ng=24, 12) halve the drain area} 650 -225 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1100 -50 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1100 -80 0 0 {name=l33 lab=d1}
C {devices/lab_pin.sym} 1100 -20 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1180 -50 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1180 -80 0 0 {name=l35 lab=d2}
C {devices/lab_pin.sym} 1180 -20 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 -50 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1260 -80 0 0 {name=l37 lab=d3}
C {devices/lab_pin.sym} 1260 -20 0 0 {name=l38 lab=vss}
T {C1-C3: estimated wire loads of the inner nodes, until drawn} 1080 10 0 0 0.15 0.15 {}
