v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div_drv: drives DIV from the last divider stage to the detector, so that DIV's edge matches REF's.} -500 -420 0 0 0.3 0.3 {}
T {The last TSPC stage's own edge into the detector's input buffer was about 100 ps (10-90 %, typ); an inverter} -500 -390 0 0 0.2 0.2 {}
T {switches later on a slow edge, so the detector tied with DIV 23 ps before REF (docs/failures.md). Two inverters} -500 -370 0 0 0.2 0.2 {}
T {give about 33 ps 10-90 % (typ), near the 40 ps 0-100 % REF ramp of the detector's own benches.} -500 -350 0 0 0.2 0.2 {}
C {devices/ipin.sym} -460 -300 0 0 {name=p1 lab=in}
C {devices/opin.sym} -380 -300 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -460 -270 0 0 {name=p3 lab=vdd_ck}
C {devices/iopin.sym} -460 -240 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MP1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l1 lab=vdd_ck}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l3 lab=dn}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l4 lab=vdd_ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=dn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
T {MP1/MN1: first stage, 3u/1.5u: a small load on the TSPC stage (about 6 fF), P twice N for a mid threshold} -200 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -150 0 0 {name=MP2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -180 0 1 {name=l9 lab=vdd_ck}
C {devices/lab_pin.sym} 230 -150 0 0 {name=l10 lab=dn}
C {devices/lab_pin.sym} 270 -120 0 1 {name=l11 lab=out}
C {devices/lab_pin.sym} 270 -150 0 1 {name=l12 lab=vdd_ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=MN2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l13 lab=out}
C {devices/lab_pin.sym} 230 0 0 0 {name=l14 lab=dn}
C {devices/lab_pin.sym} 270 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 270 0 0 1 {name=l16 lab=vss}
T {MP2/MN2: 8u/4u (fan-out about 2.7): 33 ps edges into the detector's buffer and the DIV wire (5 fF);} 150 -230 0 0 0.15 0.15 {}
T {4u/2u gave 38 ps, 12u/6u 32 ps (typ): no gain beyond this size} 150 -215 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 450 -50 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 450 -80 0 0 {name=l17 lab=dn}
C {devices/lab_pin.sym} 450 -20 0 0 {name=l18 lab=vss}
T {C1: estimated wire load, until drawn} 430 10 0 0 0.15 0.15 {}
