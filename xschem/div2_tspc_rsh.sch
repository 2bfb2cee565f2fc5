v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -600 -380 0 0 {name=p2 lab=rst}
C {devices/ipin.sym} -600 -360 0 0 {name=p7 lab=sel}
C {devices/opin.sym} -600 -340 0 0 {name=p3 lab=q}
C {devices/opin.sym} -600 -320 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -600 -300 0 0 {name=p5 lab=vdd_ck}
C {devices/iopin.sym} -600 -280 0 0 {name=p6 lab=vss}
T {div2_tspc_rsh: TSPC divide-by-2 with a reset-state select, for div32's second and third stages (clk held high or low through the reset).} -600 -810 0 0 0.2 0.2 {}
T {M1-M13: div2_tspc's devices and sizes (toggles o on every rising clk edge, d = o). rst is div32's rsti. Through a reset this} -600 -790 0 0 0.2 0.2 {}
T {stage's clk is the stage before's o, held: high where that stage resets to q = 0, low where it resets to q = 1.} -600 -770 0 0 0.2 0.2 {}
T {sel low: rst pulls y low through MR and MRS, so o = 1, q = 0, qb = 1 at either clk level, as div2_tspc.} -600 -750 0 0 0.2 0.2 {}
T {sel high: set = rst and sel (MNA-MPB, MIP, MIN); MP holds y high (clk held high: M4 is off), MO pulls o low (clk held low:} -600 -730 0 0 0.2 0.2 {}
T {M8 is off), MX holds x low (so that a clk rise within the reset, when the stage before's sel changes, cannot discharge y):} -600 -710 0 0 0.2 0.2 {}
T {q = 1, qb = 0 at either clk level. Only while rst is high, and clk is low, do MX fight M1, M2 and MR, MRS fight M4.} -600 -690 0 0 0.2 0.2 {}
T {The reset (sel low) is released by MR one gate after div_retime's clk edge; the set two gates later (NAND, inverter), which} -600 -670 0 0 0.2 0.2 {}
T {is over before this stage's clk can next rise (one DCO cycle after the release at the soonest). sel is static.} -600 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -200 0 0 {name=M1 l=0.13u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -170 0 1 {name=l1 lab=n1}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l2 lab=o}
C {devices/lab_pin.sym} -380 -230 0 1 {name=l3 lab=vdd_ck}
C {devices/lab_pin.sym} -380 -200 0 1 {name=l4 lab=vdd_ck}
T {M1, M2: x = !o while clk is low; series pair, 1u each (x rises in the clk-low half)} -330 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -100 0 0 {name=M2 l=0.13u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -70 0 1 {name=l5 lab=x}
C {devices/lab_pin.sym} -420 -100 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} -380 -130 0 1 {name=l7 lab=n1}
C {devices/lab_pin.sym} -380 -100 0 1 {name=l8 lab=vdd_ck}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=M3 l=0.13u w=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -30 0 1 {name=l9 lab=x}
C {devices/lab_pin.sym} -420 0 0 0 {name=l10 lab=o}
C {devices/lab_pin.sym} -380 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} -380 0 0 1 {name=l12 lab=vss}
T {M3: pulls x low when o is high; 0.5u, x only drives M5} -330 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M4 l=0.13u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l13 lab=y}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l14 lab=clk}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l15 lab=vdd_ck}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l16 lab=vdd_ck}
T {M4: precharges y in the clk-low half (about 55 ps at 4.4 GHz slow): 1u} 70 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M5 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l17 lab=y}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l18 lab=x}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l19 lab=n2}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l20 lab=vss}
T {M5, M6: discharge y when clk rises with x high; 1u each} 70 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M6 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l21 lab=n2}
C {devices/lab_pin.sym} -20 0 0 0 {name=l22 lab=clk}
C {devices/lab_pin.sym} 20 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MR l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l25 lab=y}
C {devices/lab_pin.sym} -20 100 0 0 {name=l26 lab=rst}
C {devices/lab_pin.sym} 20 130 0 1 {name=l27 lab=nr}
C {devices/lab_pin.sym} 20 100 0 1 {name=l28 lab=vss}
T {MR: reset, in series with MRS; holds y low against M4 while clk is held low: 1u, as div2_tspc} 70 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M7 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l29 lab=o}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l30 lab=y}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l31 lab=vdd_ck}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l32 lab=vdd_ck}
T {M7: raises o after y falls (two gates after clk, the slow edge): 1.5u} 470 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=M8 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l33 lab=o}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l34 lab=clk}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l35 lab=n3}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l36 lab=vss}
T {M8, M9: lower o when clk rises with y high; 1u each} 470 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M9 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l37 lab=n3}
C {devices/lab_pin.sym} 380 0 0 0 {name=l38 lab=y}
C {devices/lab_pin.sym} 420 30 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M10 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l41 lab=q}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l42 lab=o}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l43 lab=vdd_ck}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l44 lab=vdd_ck}
T {M10, M11: q = !o, static output (o floats while clk is low); light load on o} 870 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=M11 l=0.13u w=0.75u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l45 lab=q}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l46 lab=o}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M12 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 1 {name=l49 lab=qb}
C {devices/lab_pin.sym} 780 0 0 0 {name=l50 lab=q}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l51 lab=vdd_ck}
C {devices/lab_pin.sym} 820 0 0 1 {name=l52 lab=vdd_ck}
T {M12, M13: qb = o, buffered: clocks the next stage (4 gates, about 5 fF)} 870 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M13 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=l53 lab=qb}
C {devices/lab_pin.sym} 780 100 0 0 {name=l54 lab=q}
C {devices/lab_pin.sym} 820 130 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 820 100 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MRS l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l101 lab=nr}
C {devices/lab_pin.sym} -20 200 0 0 {name=l102 lab=setb}
C {devices/lab_pin.sym} 20 230 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l104 lab=vss}
T {MRS: cuts the reset path while set; 2u, so that MR and MRS in series hold y low about as MR alone (div32 header)} 70 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=MNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l105 lab=setb}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l106 lab=rst}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l107 lab=na}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l108 lab=vss}
T {MNA, MNB, MPA, MPB: setb = !(rst and sel), static NAND; least sizes but the series pair (0.5u)} 1270 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l109 lab=na}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l110 lab=sel}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MPA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l113 lab=vdd_ck}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l114 lab=rst}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l115 lab=setb}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l116 lab=vdd_ck}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=MPB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l117 lab=vdd_ck}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l118 lab=sel}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l119 lab=setb}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l120 lab=vdd_ck}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -50 0 0 {name=MIP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -80 0 1 {name=l121 lab=vdd_ck}
C {devices/lab_pin.sym} 1180 -50 0 0 {name=l122 lab=setb}
C {devices/lab_pin.sym} 1220 -20 0 1 {name=l123 lab=set}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l124 lab=vdd_ck}
T {MIP, MIN: set = !setb; least sizes} 1270 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 50 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 20 0 1 {name=l125 lab=set}
C {devices/lab_pin.sym} 1180 50 0 0 {name=l126 lab=setb}
C {devices/lab_pin.sym} 1220 80 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l129 lab=vdd_ck}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l130 lab=setb}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l131 lab=y}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l132 lab=vdd_ck}
T {MP: y high while set (no fight: x and MR are off); least size, one drain on y} 1270 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 350 0 0 {name=MX l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l133 lab=x}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l134 lab=set}
C {devices/lab_pin.sym} 1220 380 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l136 lab=vss}
T {MX: x low while set, against M1, M2 in series (1u PMOS each) while clk is held low: 0.6u, ng=2 (div32 header)} 1270 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l137 lab=o}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l138 lab=set}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l140 lab=vss}
T {MO: o low while set (M7 is off with y high); least size, one drain on o} 1270 490 0 0 0.2 0.2 {}
