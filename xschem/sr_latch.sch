v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sr_latch: holds the detector's decision through REF fall, where the logic takes it (DR-4).} -500 -420 0 0 0.3 0.3 {}
T {s_b, r_b: sa_latch outn, outp (high while REF is low: hold). s_b low sets q = early = 1 (DIV edge first).} -500 -390 0 0 0.2 0.2 {}
T {Set/reset by PMOS alone: each SA output sees one small gate, so the latch's state loads both sides nearly alike} -500 -370 0 0 0.2 0.2 {}
T {(the flip point moves +-0.1 ps with the previous decision; a NAND latch moved it +-0.9 ps).} -500 -350 0 0 0.2 0.2 {}
C {devices/ipin.sym} -460 -300 0 0 {name=p1 lab=s_b}
C {devices/ipin.sym} -460 -270 0 0 {name=p2 lab=r_b}
C {devices/opin.sym} -380 -300 0 0 {name=p3 lab=q}
C {devices/opin.sym} -380 -270 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -460 -240 0 0 {name=p5 lab=vdd_ck}
C {devices/iopin.sym} -460 -210 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -150 0 0 {name=MPS l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -180 0 1 {name=l1 lab=vdd_ck}
C {devices/lab_pin.sym} -220 -150 0 0 {name=l2 lab=s_b}
C {devices/lab_pin.sym} -180 -120 0 1 {name=l3 lab=q}
C {devices/lab_pin.sym} -180 -150 0 1 {name=l4 lab=vdd_ck}
T {MPS/MPR: set/reset, 4x the holding NMOS so they win at every corner; 0.3u failed to flip} -360 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=MPR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l5 lab=vdd_ck}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l6 lab=r_b}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l7 lab=qb}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l8 lab=vdd_ck}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l9 lab=vdd_ck}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l10 lab=qb}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l11 lab=q}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l12 lab=vdd_ck}
T {MP1/MN1, MP2/MN2: cross-coupled holding inverters, minimum size (weak, easily set)} -60 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l13 lab=q}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 lab=qb}
C {devices/lab_pin.sym} 20 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -150 0 0 {name=MP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -180 0 1 {name=l17 lab=vdd_ck}
C {devices/lab_pin.sym} 130 -150 0 0 {name=l18 lab=q}
C {devices/lab_pin.sym} 170 -120 0 1 {name=l19 lab=qb}
C {devices/lab_pin.sym} 170 -150 0 1 {name=l20 lab=vdd_ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 0 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -30 0 1 {name=l21 lab=qb}
C {devices/lab_pin.sym} 130 0 0 0 {name=l22 lab=q}
C {devices/lab_pin.sym} 170 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 170 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 450 -50 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 450 -80 0 0 {name=l25 lab=q}
C {devices/lab_pin.sym} 450 -20 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 530 -50 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 530 -80 0 0 {name=l27 lab=qb}
C {devices/lab_pin.sym} 530 -20 0 0 {name=l28 lab=vss}
T {C1/C2: estimated wire loads, until drawn} 430 10 0 0 0.15 0.15 {}
