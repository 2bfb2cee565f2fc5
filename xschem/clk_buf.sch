v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -600 -380 0 0 {name=p2 lab=en}
C {devices/opin.sym} -600 -360 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -600 -340 0 0 {name=p4 lab=vdd_ck}
C {devices/iopin.sym} -600 -320 0 0 {name=p5 lab=vss}
T {Fabric clock buffer: out = in AND en_l into 0.5 pF at 1 GHz. en_l is en latched while in is low (clocked} -600 -770 0 0 0.2 0.2 {}
T {inverter ML1-ML4, transparent while xb is high: in and its delay ind both low), so en acts only while in is low} -600 -750 0 0 0.2 0.2 {}
T {and no runt pulse leaves (DR-5); en low holds out low from the next low half. Duty: the /4 tap (qb of the second TSPC} -600 -730 0 0 0.2 0.2 {}
T {stage) is high about 5 % shorter than low (the TSPC raises o two gates after clk, lowers it one gate after);} -600 -710 0 0 0.2 0.2 {}
T {MD1-MD2 delay in, and xb = NOR(in, ind) keeps the gate open until the delayed in falls: the high half is} -600 -690 0 0 0.2 0.2 {}
T {stretched by a gate delay, which tracks the TSPC over the corners. Sizes: first cut, set for 50 % at 3 corners.} -600 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -200 0 0 {name=MD1P l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -170 0 1 {name=l1 lab=d1}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} -380 -230 0 1 {name=l3 lab=vdd_ck}
C {devices/lab_pin.sym} -380 -200 0 1 {name=l4 lab=vdd_ck}
T {MD1, MD2: delay of in, two inverters; their widths and MX1-MX2 set the duty correction} -330 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -100 0 0 {name=MD1N l=0.13u w=1.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -130 0 1 {name=l5 lab=d1}
C {devices/lab_pin.sym} -420 -100 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} -380 -70 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -380 -100 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 0 0 0 {name=MD2P l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 30 0 1 {name=l9 lab=ind}
C {devices/lab_pin.sym} -420 0 0 0 {name=l10 lab=d1}
C {devices/lab_pin.sym} -380 -30 0 1 {name=l11 lab=vdd_ck}
C {devices/lab_pin.sym} -380 0 0 1 {name=l12 lab=vdd_ck}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 100 0 0 {name=MD2N l=0.13u w=1.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 70 0 1 {name=l13 lab=ind}
C {devices/lab_pin.sym} -420 100 0 0 {name=l14 lab=d1}
C {devices/lab_pin.sym} -380 130 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -380 100 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MX1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l17 lab=x1}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l18 lab=in}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l19 lab=vdd_ck}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l20 lab=vdd_ck}
T {MX1-MX4: xb = !(in or ind): falls at once with in rising, rises late (after ind falls)} 70 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MX2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l21 lab=xb}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l22 lab=ind}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l23 lab=x1}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l24 lab=vdd_ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MX3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l25 lab=xb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l26 lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MX4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l29 lab=xb}
C {devices/lab_pin.sym} -20 100 0 0 {name=l30 lab=ind}
C {devices/lab_pin.sym} 20 130 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l33 lab=x}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l34 lab=xb}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l35 lab=vdd_ck}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l36 lab=vdd_ck}
T {MI: x = !xb, the latch clock of its p side; minimum-ish} 470 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MIN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l37 lab=x}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l38 lab=xb}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=ML1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l41 lab=l1}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l42 lab=en}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l43 lab=vdd_ck}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l44 lab=vdd_ck}
T {ML1-ML4: enlb = !en while xb is high (ML2, ML3 on); held while the gate is open. 1.2u/0.8u: a setup of about 50 ps before in rises} 470 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=ML2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l45 lab=enlb}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l46 lab=x}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l47 lab=l1}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l48 lab=vdd_ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=ML3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l49 lab=enlb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l50 lab=xb}
C {devices/lab_pin.sym} 420 30 0 1 {name=l51 lab=l2}
C {devices/lab_pin.sym} 420 0 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=ML4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l53 lab=l2}
C {devices/lab_pin.sym} 380 100 0 0 {name=l54 lab=en}
C {devices/lab_pin.sym} 420 130 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 420 100 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MG1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l57 lab=g1}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l58 lab=enlb}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l59 lab=vdd_ck}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l60 lab=vdd_ck}
T {MG1-MG4: g = !xb and !enlb (NOR); the latch closes as xb falls, when g may rise} 870 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MG2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l61 lab=g}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l62 lab=xb}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l63 lab=g1}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l64 lab=vdd_ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MG3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l65 lab=g}
C {devices/lab_pin.sym} 780 0 0 0 {name=l66 lab=xb}
C {devices/lab_pin.sym} 820 30 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MG4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=l69 lab=g}
C {devices/lab_pin.sym} 780 100 0 0 {name=l70 lab=enlb}
C {devices/lab_pin.sym} 820 130 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 820 100 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MAP l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l73 lab=a}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l74 lab=g}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l75 lab=vdd_ck}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l76 lab=vdd_ck}
T {MA: 8u/4u, taper x5 from the NOR} 1270 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MAN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l77 lab=a}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l78 lab=g}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MBP l=0.13u w=50u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l81 lab=out}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l82 lab=a}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l83 lab=vdd_ck}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l84 lab=vdd_ck}
T {MB: 50u/20u into 0.5 pF: edges about 100 ps at typ; pn 2.5 balances the duty} 1270 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MBN l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l85 lab=out}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l86 lab=a}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l88 lab=vss}
