v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -600 -380 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -600 -360 0 0 {name=p3 lab=out}
C {devices/opin.sym} -600 -340 0 0 {name=p4 lab=outb}
C {devices/iopin.sym} -600 -320 0 0 {name=p5 lab=vdd_ck}
C {devices/iopin.sym} -600 -300 0 0 {name=p6 lab=vss}
T {DCO buffer: two equal chains, inp to out and inn to outb (each in phase with its input). The tank} -600 -750 0 0 0.2 0.2 {}
T {swings about vdd_dco, so each side is AC-coupled by C1 into an inverter self-biased at its own trip} -600 -730 0 0 0.2 0.2 {}
T {point by R1; three more inverters (ng=2, stage 4's PMOS ng=4: less drain area) make rail-to-rail edges. Load on each} -600 -710 0 0 0.2 0.2 {}
T {tank node: C1 in series with the first gate, about 12 fF (bench figure buf_cin_ff). Pn ratio 2 for all.} -600 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 -100 0 0 {name=C1A model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -130 0 1 {name=l1 lab=inp}
C {devices/lab_pin.sym} -300 -70 0 1 {name=l2 lab=ga}
T {C1: 5x5 um cap_cmim, 37.5 fF; top plate on the tank; passes 0.67 of the swing (against the first gate's 17.6 fF and 2 fF of wire)} -270 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -300 100 0 0 {name=CPA model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} -300 70 0 1 {name=l3 lab=ga}
C {devices/lab_pin.sym} -300 130 0 1 {name=l4 lab=vss}
T {wire and bottom-plate estimate, 2 fF} -270 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -100 -300 0 0 {name=R1A w=0.5e-6 l=10e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -100 -330 0 1 {name=l5 lab=ga}
C {devices/lab_pin.sym} -100 -270 0 1 {name=l6 lab=a1}
T {R1: rhigh 0.5x10 um, about 30 kOhm: bias from the output; RC far below 4 GHz} -70 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1A l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l7 lab=a1}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l8 lab=ga}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l9 lab=vdd_ck}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l10 lab=vdd_ck}
T {stage 1: 6u/3u, the gain stage (gain about 2 at 4.4 GHz slow)} 70 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1A l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l11 lab=a1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l12 lab=ga}
C {devices/lab_pin.sym} 20 30 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP2A l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l15 lab=a2}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l16 lab=a1}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l17 lab=vdd_ck}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l18 lab=vdd_ck}
T {stages 2, 3: 5u/2.5u, 6u/3u, taper to the last} 370 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN2A l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l19 lab=a2}
C {devices/lab_pin.sym} 280 0 0 0 {name=l20 lab=a1}
C {devices/lab_pin.sym} 320 30 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP3A l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l23 lab=a3}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l24 lab=a2}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l25 lab=vdd_ck}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l26 lab=vdd_ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN3A l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l27 lab=a3}
C {devices/lab_pin.sym} 580 0 0 0 {name=l28 lab=a2}
C {devices/lab_pin.sym} 620 30 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MP4A l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l31 lab=out}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l32 lab=a3}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l33 lab=vdd_ck}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l34 lab=vdd_ck}
T {stage 4: 10u/5u drives the divider clock, stage 0 and the two retiming flops with wire, about 15 fF: 35 ps edges at 4.4 GHz slow (6u/3u gave 45 ps)} 970 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN4A l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l35 lab=out}
C {devices/lab_pin.sym} 880 0 0 0 {name=l36 lab=a3}
C {devices/lab_pin.sym} 920 30 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l38 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 -100 0 0 {name=C1B model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -130 0 1 {name=l39 lab=inn}
C {devices/lab_pin.sym} 1100 -70 0 1 {name=l40 lab=gb}
C {sg13g2_pr/cap_cpara.sym} 1100 100 0 0 {name=CPB model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1100 70 0 1 {name=l41 lab=gb}
C {devices/lab_pin.sym} 1100 130 0 1 {name=l42 lab=vss}
C {sg13g2_pr/rhigh.sym} 1300 -300 0 0 {name=R1B w=0.5e-6 l=10e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 -330 0 1 {name=l43 lab=gb}
C {devices/lab_pin.sym} 1300 -270 0 1 {name=l44 lab=b1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=MP1B l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l45 lab=b1}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l46 lab=gb}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l47 lab=vdd_ck}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l48 lab=vdd_ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MN1B l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l49 lab=b1}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l50 lab=gb}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -100 0 0 {name=MP2B l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -70 0 1 {name=l53 lab=b2}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l54 lab=b1}
C {devices/lab_pin.sym} 1720 -130 0 1 {name=l55 lab=vdd_ck}
C {devices/lab_pin.sym} 1720 -100 0 1 {name=l56 lab=vdd_ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=MN2B l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l57 lab=b2}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l58 lab=b1}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 0 0 {name=MP3B l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -70 0 1 {name=l61 lab=b3}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l62 lab=b2}
C {devices/lab_pin.sym} 2020 -130 0 1 {name=l63 lab=vdd_ck}
C {devices/lab_pin.sym} 2020 -100 0 1 {name=l64 lab=vdd_ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN3B l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l65 lab=b3}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l66 lab=b2}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -100 0 0 {name=MP4B l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -70 0 1 {name=l69 lab=outb}
C {devices/lab_pin.sym} 2280 -100 0 0 {name=l70 lab=b3}
C {devices/lab_pin.sym} 2320 -130 0 1 {name=l71 lab=vdd_ck}
C {devices/lab_pin.sym} 2320 -100 0 1 {name=l72 lab=vdd_ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=MN4B l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l73 lab=outb}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l74 lab=b3}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l76 lab=vss}
