v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=s_b}
C {devices/opin.sym} 200 -100 0 0 {name=p2 lab=q}
C {devices/iopin.sym} -200 -200 0 0 {name=p3 lab=vdd_ck}
C {devices/iopin.sym} -200 -180 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=s_b}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=q}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 0 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l5 lab=q}
C {devices/lab_pin.sym} 100 30 0 0 {name=l6 lab=vss}
