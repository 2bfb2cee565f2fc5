v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div_drv: drives DIV from the last divider stage to the detector, so that DIV's edge is near REF's.} -500 -460 0 0 0.3 0.3 {}
T {The last TSPC stage's own edge into the detector was about 100 ps (10-90 %, typ); the detector's input inverter} -500 -430 0 0 0.2 0.2 {}
T {switches later on a slower edge (about 0.2 ps a ps of ramp), so it tied with DIV 23 ps before REF (doc/failures.md).} -500 -410 0 0 0.2 0.2 {}
T {Four inverters, fan-out about 3 a stage from a small first gate: DIV 26 ps 10-90 % typ, 35 slow, 20 fast, into the} -500 -390 0 0 0.2 0.2 {}
T {detector's input stage (24 fF over the rise) and 5 fF of wire. Two stages (3u/1.5u, 8u/4u) gave 33 ps typ but 40 ps slow:} -500 -370 0 0 0.2 0.2 {}
T {the first gate, on the slow TSPC edge, set the edge; with four, the edge is the last stage's own at every corner.} -500 -350 0 0 0.2 0.2 {}
T {Tie with REF through ref_buf (blocks bench, detector part, pd_tie_ps): typ +0.27, slow +0.24, fast +0.23 ps; against an ideal 40 ps REF +1.0, -1.8, +2.5 (doc/attempts/pd_offset.md).} -500 -330 0 0 0.2 0.2 {}
C {devices/ipin.sym} -460 -260 0 0 {name=p1 lab=in}
C {devices/opin.sym} -380 -260 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -460 -230 0 0 {name=p3 lab=vdd_ck}
C {devices/iopin.sym} -460 -200 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l1 lab=vdd_ck}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l3 lab=d1}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l4 lab=vdd_ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=d1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
T {MP1/MN1: first gate, 2u/1u: about 3 fF on the last TSPC stage's output; P twice N for a mid threshold} -100 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -150 0 0 {name=MP2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -180 0 1 {name=l9 lab=vdd_ck}
C {devices/lab_pin.sym} 230 -150 0 0 {name=l10 lab=d1}
C {devices/lab_pin.sym} 270 -120 0 1 {name=l11 lab=d2}
C {devices/lab_pin.sym} 270 -150 0 1 {name=l12 lab=vdd_ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=MN2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l13 lab=d2}
C {devices/lab_pin.sym} 230 0 0 0 {name=l14 lab=d1}
C {devices/lab_pin.sym} 270 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 270 0 0 1 {name=l16 lab=vss}
T {MP2/MN2: 6u/3u, fan-out 3} 150 -225 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -150 0 0 {name=MP3 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -180 0 1 {name=l17 lab=vdd_ck}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l18 lab=d2}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l19 lab=d3}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l20 lab=vdd_ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MN3 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l21 lab=d3}
C {devices/lab_pin.sym} 480 0 0 0 {name=l22 lab=d2}
C {devices/lab_pin.sym} 520 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 520 0 0 1 {name=l24 lab=vss}
T {MP3/MN3: 12u/6u, fan-out 2} 400 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -150 0 0 {name=MP4 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -180 0 1 {name=l25 lab=vdd_ck}
C {devices/lab_pin.sym} 730 -150 0 0 {name=l26 lab=d3}
C {devices/lab_pin.sym} 770 -120 0 1 {name=l27 lab=out}
C {devices/lab_pin.sym} 770 -150 0 1 {name=l28 lab=vdd_ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=MN4 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -30 0 1 {name=l29 lab=out}
C {devices/lab_pin.sym} 730 0 0 0 {name=l30 lab=d3}
C {devices/lab_pin.sym} 770 30 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 770 0 0 1 {name=l32 lab=vss}
T {MP4/MN4: 24u/12u drives the detector's input stage and the DIV wire; 4u fingers (ng=6) halve the drain area} 650 -225 0 0 0.15 0.15 {}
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
