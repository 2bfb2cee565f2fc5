v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -600 -380 0 0 {name=p2 lab=rst}
C {devices/opin.sym} -600 -360 0 0 {name=p3 lab=rsti}
C {devices/iopin.sym} -600 -340 0 0 {name=p4 lab=vdd_ck}
C {devices/iopin.sym} -600 -320 0 0 {name=p5 lab=vss}
T {Reset retiming of div32, two TSPC flops on the DCO clock (a synchroniser): rsti rises with rst at once} -600 -750 0 0 0.2 0.2 {}
T {(asynchronous: MR pulls y2 low, two gates), and falls one gate after the second rising clk edge that} -600 -730 0 0 0.2 0.2 {}
T {follows the fall of rst. A TSPC flop does not regenerate: a fall of rst inside its sampling window leaves} -600 -710 0 0 0.2 0.2 {}
T {y1 half way for a whole cycle (met in the first cut, one flop); the second flop resolves it.} -600 -690 0 0 0.2 0.2 {}
T {Sizes: first cut, guess; the second flop drives the five reset gates (5u) and 3 fF of wire.} -600 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -200 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -170 0 1 {name=l1 lab=n1}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l2 lab=rst}
C {devices/lab_pin.sym} -380 -230 0 1 {name=l3 lab=vdd_ck}
C {devices/lab_pin.sym} -380 -200 0 1 {name=l4 lab=vdd_ck}
T {flop 1 (M1-M9): o1 = !rst, sampled on the rising clk edge; no reset of its own} -330 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -100 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -70 0 1 {name=l5 lab=x1}
C {devices/lab_pin.sym} -420 -100 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} -380 -130 0 1 {name=l7 lab=n1}
C {devices/lab_pin.sym} -380 -100 0 1 {name=l8 lab=vdd_ck}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=M3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -30 0 1 {name=l9 lab=x1}
C {devices/lab_pin.sym} -420 0 0 0 {name=l10 lab=rst}
C {devices/lab_pin.sym} -380 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} -380 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 100 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 130 0 1 {name=l13 lab=y1}
C {devices/lab_pin.sym} -420 100 0 0 {name=l14 lab=clk}
C {devices/lab_pin.sym} -380 70 0 1 {name=l15 lab=vdd_ck}
C {devices/lab_pin.sym} -380 100 0 1 {name=l16 lab=vdd_ck}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 200 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 170 0 1 {name=l17 lab=y1}
C {devices/lab_pin.sym} -420 200 0 0 {name=l18 lab=x1}
C {devices/lab_pin.sym} -380 230 0 1 {name=l19 lab=n2}
C {devices/lab_pin.sym} -380 200 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 300 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 270 0 1 {name=l21 lab=n2}
C {devices/lab_pin.sym} -420 300 0 0 {name=l22 lab=clk}
C {devices/lab_pin.sym} -380 330 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} -380 300 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 400 0 0 {name=M7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -380 430 0 1 {name=l25 lab=o1}
C {devices/lab_pin.sym} -420 400 0 0 {name=l26 lab=y1}
C {devices/lab_pin.sym} -380 370 0 1 {name=l27 lab=vdd_ck}
C {devices/lab_pin.sym} -380 400 0 1 {name=l28 lab=vdd_ck}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 500 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 470 0 1 {name=l29 lab=o1}
C {devices/lab_pin.sym} -420 500 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} -380 530 0 1 {name=l31 lab=n3}
C {devices/lab_pin.sym} -380 500 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 600 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 570 0 1 {name=l33 lab=n3}
C {devices/lab_pin.sym} -420 600 0 0 {name=l34 lab=y1}
C {devices/lab_pin.sym} -380 630 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} -380 600 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l37 lab=n4}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l38 lab=o1}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l39 lab=vdd_ck}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l40 lab=vdd_ck}
T {flop 2 (M11-M19): rsti = !o1, sampled on the next rising clk edge} 270 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l41 lab=x2}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l42 lab=clk}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l43 lab=n4}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l44 lab=vdd_ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M13 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l45 lab=x2}
C {devices/lab_pin.sym} 180 0 0 0 {name=l46 lab=o1}
C {devices/lab_pin.sym} 220 30 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 1 {name=l49 lab=y2}
C {devices/lab_pin.sym} 180 100 0 0 {name=l50 lab=clk}
C {devices/lab_pin.sym} 220 70 0 1 {name=l51 lab=vdd_ck}
C {devices/lab_pin.sym} 220 100 0 1 {name=l52 lab=vdd_ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l53 lab=y2}
C {devices/lab_pin.sym} 180 200 0 0 {name=l54 lab=x2}
C {devices/lab_pin.sym} 220 230 0 1 {name=l55 lab=n5}
C {devices/lab_pin.sym} 220 200 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l57 lab=n5}
C {devices/lab_pin.sym} 180 300 0 0 {name=l58 lab=clk}
C {devices/lab_pin.sym} 220 330 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 220 300 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l61 lab=y2}
C {devices/lab_pin.sym} 180 400 0 0 {name=l62 lab=rst}
C {devices/lab_pin.sym} 220 430 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 220 400 0 1 {name=l64 lab=vss}
T {MR: rst pulls y2 low, so rsti = 1 at once; 1u wins over M14 (0.6u)} 270 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 530 0 1 {name=l65 lab=rsti}
C {devices/lab_pin.sym} 180 500 0 0 {name=l66 lab=y2}
C {devices/lab_pin.sym} 220 470 0 1 {name=l67 lab=vdd_ck}
C {devices/lab_pin.sym} 220 500 0 1 {name=l68 lab=vdd_ck}
T {M17: holds rsti high while y2 is low (reset)} 270 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l69 lab=rsti}
C {devices/lab_pin.sym} 180 600 0 0 {name=l70 lab=clk}
C {devices/lab_pin.sym} 220 630 0 1 {name=l71 lab=n6}
C {devices/lab_pin.sym} 220 600 0 1 {name=l72 lab=vss}
T {M18, M19: the release, one gate after the clk edge; 1u for the 5 reset gates} 270 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 1 {name=l73 lab=n6}
C {devices/lab_pin.sym} 180 700 0 0 {name=l74 lab=y2}
C {devices/lab_pin.sym} 220 730 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 220 700 0 1 {name=l76 lab=vss}
