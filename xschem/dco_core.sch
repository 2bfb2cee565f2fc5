v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dco_core: class-B NMOS LC DCO core of tailtrim-fabric (4.0 GHz), first cut.} -400 -560 0 0 0.3 0.3 {}
T {Tank: the coil (spice/coil.spice, 2 nH differential) is outside; its centre tap goes to vdd_dco at the level above (spice/dco.spice).} -400 -530 0 0 0.2 0.2 {}
T {Fine tuning: 64 MOS units on the tail node, desensitised by the tail; code n = fine0..fine(n-1) high; a high line turns its unit off.} -400 -505 0 0 0.2 0.2 {}
T {Coarse: 7-bit binary bank of cap_cmim unit cells, bit k = 2^k cells (m=2^k), switches scaled with it.} -400 -480 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -420 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} -400 -400 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} -400 -380 0 0 {name=p3 lab=vbias}
C {devices/ipin.sym} -400 -360 0 0 {name=p10 lab=coarse6}
C {devices/ipin.sym} -400 -350 0 0 {name=p11 lab=coarse5}
C {devices/ipin.sym} -400 -340 0 0 {name=p12 lab=coarse4}
C {devices/ipin.sym} -400 -330 0 0 {name=p13 lab=coarse3}
C {devices/ipin.sym} -400 -320 0 0 {name=p14 lab=coarse2}
C {devices/ipin.sym} -400 -310 0 0 {name=p15 lab=coarse1}
C {devices/ipin.sym} -400 -300 0 0 {name=p16 lab=coarse0}
C {devices/ipin.sym} -300 -360 0 0 {name=pf63 lab=fine63}
C {devices/ipin.sym} -300 -350 0 0 {name=pf62 lab=fine62}
C {devices/ipin.sym} -300 -340 0 0 {name=pf61 lab=fine61}
C {devices/ipin.sym} -300 -330 0 0 {name=pf60 lab=fine60}
C {devices/ipin.sym} -300 -320 0 0 {name=pf59 lab=fine59}
C {devices/ipin.sym} -300 -310 0 0 {name=pf58 lab=fine58}
C {devices/ipin.sym} -300 -300 0 0 {name=pf57 lab=fine57}
C {devices/ipin.sym} -300 -290 0 0 {name=pf56 lab=fine56}
C {devices/ipin.sym} -300 -280 0 0 {name=pf55 lab=fine55}
C {devices/ipin.sym} -300 -270 0 0 {name=pf54 lab=fine54}
C {devices/ipin.sym} -300 -260 0 0 {name=pf53 lab=fine53}
C {devices/ipin.sym} -300 -250 0 0 {name=pf52 lab=fine52}
C {devices/ipin.sym} -300 -240 0 0 {name=pf51 lab=fine51}
C {devices/ipin.sym} -300 -230 0 0 {name=pf50 lab=fine50}
C {devices/ipin.sym} -300 -220 0 0 {name=pf49 lab=fine49}
C {devices/ipin.sym} -300 -210 0 0 {name=pf48 lab=fine48}
C {devices/ipin.sym} -300 -200 0 0 {name=pf47 lab=fine47}
C {devices/ipin.sym} -300 -190 0 0 {name=pf46 lab=fine46}
C {devices/ipin.sym} -300 -180 0 0 {name=pf45 lab=fine45}
C {devices/ipin.sym} -300 -170 0 0 {name=pf44 lab=fine44}
C {devices/ipin.sym} -300 -160 0 0 {name=pf43 lab=fine43}
C {devices/ipin.sym} -300 -150 0 0 {name=pf42 lab=fine42}
C {devices/ipin.sym} -300 -140 0 0 {name=pf41 lab=fine41}
C {devices/ipin.sym} -300 -130 0 0 {name=pf40 lab=fine40}
C {devices/ipin.sym} -300 -120 0 0 {name=pf39 lab=fine39}
C {devices/ipin.sym} -300 -110 0 0 {name=pf38 lab=fine38}
C {devices/ipin.sym} -300 -100 0 0 {name=pf37 lab=fine37}
C {devices/ipin.sym} -300 -90 0 0 {name=pf36 lab=fine36}
C {devices/ipin.sym} -300 -80 0 0 {name=pf35 lab=fine35}
C {devices/ipin.sym} -300 -70 0 0 {name=pf34 lab=fine34}
C {devices/ipin.sym} -300 -60 0 0 {name=pf33 lab=fine33}
C {devices/ipin.sym} -300 -50 0 0 {name=pf32 lab=fine32}
C {devices/ipin.sym} -300 -40 0 0 {name=pf31 lab=fine31}
C {devices/ipin.sym} -300 -30 0 0 {name=pf30 lab=fine30}
C {devices/ipin.sym} -300 -20 0 0 {name=pf29 lab=fine29}
C {devices/ipin.sym} -300 -10 0 0 {name=pf28 lab=fine28}
C {devices/ipin.sym} -300 0 0 0 {name=pf27 lab=fine27}
C {devices/ipin.sym} -300 10 0 0 {name=pf26 lab=fine26}
C {devices/ipin.sym} -300 20 0 0 {name=pf25 lab=fine25}
C {devices/ipin.sym} -300 30 0 0 {name=pf24 lab=fine24}
C {devices/ipin.sym} -300 40 0 0 {name=pf23 lab=fine23}
C {devices/ipin.sym} -300 50 0 0 {name=pf22 lab=fine22}
C {devices/ipin.sym} -300 60 0 0 {name=pf21 lab=fine21}
C {devices/ipin.sym} -300 70 0 0 {name=pf20 lab=fine20}
C {devices/ipin.sym} -300 80 0 0 {name=pf19 lab=fine19}
C {devices/ipin.sym} -300 90 0 0 {name=pf18 lab=fine18}
C {devices/ipin.sym} -300 100 0 0 {name=pf17 lab=fine17}
C {devices/ipin.sym} -300 110 0 0 {name=pf16 lab=fine16}
C {devices/ipin.sym} -300 120 0 0 {name=pf15 lab=fine15}
C {devices/ipin.sym} -300 130 0 0 {name=pf14 lab=fine14}
C {devices/ipin.sym} -300 140 0 0 {name=pf13 lab=fine13}
C {devices/ipin.sym} -300 150 0 0 {name=pf12 lab=fine12}
C {devices/ipin.sym} -300 160 0 0 {name=pf11 lab=fine11}
C {devices/ipin.sym} -300 170 0 0 {name=pf10 lab=fine10}
C {devices/ipin.sym} -300 180 0 0 {name=pf9 lab=fine9}
C {devices/ipin.sym} -300 190 0 0 {name=pf8 lab=fine8}
C {devices/ipin.sym} -300 200 0 0 {name=pf7 lab=fine7}
C {devices/ipin.sym} -300 210 0 0 {name=pf6 lab=fine6}
C {devices/ipin.sym} -300 220 0 0 {name=pf5 lab=fine5}
C {devices/ipin.sym} -300 230 0 0 {name=pf4 lab=fine4}
C {devices/ipin.sym} -300 240 0 0 {name=pf3 lab=fine3}
C {devices/ipin.sym} -300 250 0 0 {name=pf2 lab=fine2}
C {devices/ipin.sym} -300 260 0 0 {name=pf1 lab=fine1}
C {devices/ipin.sym} -300 270 0 0 {name=pf0 lab=fine0}
C {devices/iopin.sym} -400 -260 0 0 {name=p4 lab=vdd_dco}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=outn}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=outp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {M1, M2: cross-coupled pair, 24u/0.13u in 12 fingers: switches the 3.2 mA tail fully at 1 V differential (class-B); gm at the crossing about 4x the tank loss for start-up at slow.} -20 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 0 0 0 {name=l5 lab=outp}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l6 lab=outn}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 200 0 0 {name=MT l=0.5u w=96u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 130 200 0 0 {name=l9 lab=vbias}
C {devices/lab_pin.sym} 170 170 0 1 {name=l10 lab=tail}
C {devices/lab_pin.sym} 170 230 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 170 200 0 1 {name=l12 lab=vss}
T {MT: tail source, 96u/0.5u in 64 fingers of 1.5u, 4x the mirror's 16-finger diode: 3.2 mA from 800 uA; L 0.5u for output resistance and low flicker. Not trimmed for the series fixed capacitance: differential amplitude at the band nearest 4.0 GHz 1.04 (typ), 0.92 (slow), 1.12 V (fast), within 1 % of the MOS tank's, where one finger is 1.6 %.} 130 260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 450 200 0 0 {name=CF model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 170 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} 450 230 0 0 {name=l14 lab=vss}
T {CF: Cfixed on the tail, 8u x 8u = 0.1 pF: the Cfixed sweep's widest fine range and least desensitisation (0 to 0.4 pF, typ and slow: fine/coarse 1.28 at slow, 1.16 at 0.05 and 0.2 pF; at 0 the fine curve folds); phase noise moves under 0.4 dB over the sweep.} 430 260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 -120 0 0 {name=CSP model=cap_cmim w=10u l=10u m=23 spiceprefix=X}
C {devices/lab_pin.sym} 600 -150 0 0 {name=l15 lab=outp}
C {devices/lab_pin.sym} 600 -90 0 0 {name=lcs1 lab=cfp}
C {sg13g2_pr/cap_cmim.sym} 800 -120 0 0 {name=CSN model=cap_cmim w=10u l=10u m=23 spiceprefix=X}
C {devices/lab_pin.sym} 800 -150 0 0 {name=l19 lab=outn}
C {devices/lab_pin.sym} 800 -90 0 0 {name=lcs2 lab=cfn}
T {CSP, CSN: series half of the fixed tank capacitance, cap_cmim 23 cells of 10u x 10u (3.5 pF) a node: takes 0.3 of the tank node's swing, the MOS half 0.7; cells of 10u keep its plate resistance a 23rd of one plate of the same area.} 560 -230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MCP l=0.5u w=205u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=lcs3 lab=cfp}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 620 30 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MCN l=0.5u w=205u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=lcs4 lab=cfn}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 820 30 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l22 lab=vss}
T {MCP, MCN: MOS half of the fixed tank capacitance, NMOS 205u x 0.5u in 40 fingers, gate on cfp (cfn) at 0.8 vdd, channel at vss: in inversion over its share of the swing (gate 0.47 V at the trough at slow, 1.42 V at the peak at fast, within the kit's 1.5 V). With CSP about 0.92 pF a node, -2 % at slow and +1 % at fast against cap_cmim's +-10 %: range ends 4.184 to 4.202 GHz (band 0, fine 63) and 3.736 to 3.867 GHz (band 127, fine 0) over the corners (doc/attempts/range_ends.md). Gate at 0.8 vdd, not lower: the MOS's curvature adds to the fine step (139 kHz at most). L 0.5u: a quarter of the 1u channel's L^2.} 560 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=RBP w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 270 0 1 {name=lcs5 lab=cfp}
C {devices/lab_pin.sym} 600 330 0 1 {name=lcs6 lab=cfb}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=RBN w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 270 0 1 {name=lcs7 lab=cfn}
C {devices/lab_pin.sym} 800 330 0 1 {name=lcs8 lab=cfb}
T {RBP, RBN: rppd 0.5u x 10u, about 4.5 kohm: DC path of the MOS gate from cfb; with the 4.6 pF on its node tau 17 to 26 ns, so the gate's mean, moved by a change of amplitude, has settled to a few kHz of the DCO's frequency by the band search's 64 ns; at the tank RB / 0.7^2, about 3 % of the tank's loss, and its noise at 1 MHz FM-modulates the DCO through the MOS's slope (its own group in the phase noise). 0.5 Mohm had settled with 2.4 us.} 560 360 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 700 420 0 0 {name=RD1 w=0.5e-6 l=6.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 390 0 1 {name=lcs9 lab=vdd_dco}
C {devices/lab_pin.sym} 700 450 0 1 {name=lcs10 lab=cfb}
C {sg13g2_pr/rhigh.sym} 800 480 0 0 {name=RD2 w=0.5e-6 l=27.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 450 0 1 {name=lcs11 lab=cfb}
C {devices/lab_pin.sym} 800 510 0 1 {name=lcs12 lab=vss}
T {RD1, RD2: rhigh 20 and 80 kohm, cfb = 0.8 vdd_dco (12 uA): one ratio of one material sets the MOS gates' bias at every corner.} 560 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 420 0 0 {name=MCB l=10u w=50u ng=5 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 930 420 0 0 {name=lcs13 lab=cfb}
C {devices/lab_pin.sym} 970 390 0 1 {name=lcs14 lab=vss}
C {devices/lab_pin.sym} 970 450 0 1 {name=lcs15 lab=vss}
C {devices/lab_pin.sym} 970 420 0 1 {name=lcs16 lab=vss}
T {MCB: decoupling of cfb, NMOS 16 x 50u x 10u (8000 um2, about 100 pF) to vss, in inversion at 0.95 V: with the divider's 16 kohm a pole near 0.1 MHz, so the divider's noise and the supply reach the MOS gates through RB 10x down at 1 MHz; L 10u: its channel's noise far below the divider's.} 910 480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=CWP model=cparasitic C=40f spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l23 lab=outp}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l24 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=CWN model=cparasitic C=40f spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l25 lab=outn}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=CWT model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l27 lab=tail}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 0 0 0 {name=CWB model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l29 lab=vbias}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l30 lab=vss}
T {Estimated wire loads until the core is drawn: 40 fF a tank node (bank, pair and coil feed), 20 fF on the tail, 10 fF on the bias line, 0.3 fF on each unit's gate line (guess).} 980 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MDN[63:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 500 0 0 {name=l31 lab=fine63,fine62,fine61,fine60,fine59,fine58,fine57,fine56,fine55,fine54,fine53,fine52,fine51,fine50,fine49,fine48,fine47,fine46,fine45,fine44,fine43,fine42,fine41,fine40,fine39,fine38,fine37,fine36,fine35,fine34,fine33,fine32,fine31,fine30,fine29,fine28,fine27,fine26,fine25,fine24,fine23,fine22,fine21,fine20,fine19,fine18,fine17,fine16,fine15,fine14,fine13,fine12,fine11,fine10,fine9,fine8,fine7,fine6,fine5,fine4,fine3,fine2,fine1,fine0}
C {devices/lab_pin.sym} 20 470 0 1 {name=l32 lab=fg63,fg62,fg61,fg60,fg59,fg58,fg57,fg56,fg55,fg54,fg53,fg52,fg51,fg50,fg49,fg48,fg47,fg46,fg45,fg44,fg43,fg42,fg41,fg40,fg39,fg38,fg37,fg36,fg35,fg34,fg33,fg32,fg31,fg30,fg29,fg28,fg27,fg26,fg25,fg24,fg23,fg22,fg21,fg20,fg19,fg18,fg17,fg16,fg15,fg14,fg13,fg12,fg11,fg10,fg9,fg8,fg7,fg6,fg5,fg4,fg3,fg2,fg1,fg0}
C {devices/lab_pin.sym} 20 530 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 20 500 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MDP[63:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 700 0 0 {name=l35 lab=fine63,fine62,fine61,fine60,fine59,fine58,fine57,fine56,fine55,fine54,fine53,fine52,fine51,fine50,fine49,fine48,fine47,fine46,fine45,fine44,fine43,fine42,fine41,fine40,fine39,fine38,fine37,fine36,fine35,fine34,fine33,fine32,fine31,fine30,fine29,fine28,fine27,fine26,fine25,fine24,fine23,fine22,fine21,fine20,fine19,fine18,fine17,fine16,fine15,fine14,fine13,fine12,fine11,fine10,fine9,fine8,fine7,fine6,fine5,fine4,fine3,fine2,fine1,fine0}
C {devices/lab_pin.sym} 20 730 0 1 {name=l36 lab=fg63,fg62,fg61,fg60,fg59,fg58,fg57,fg56,fg55,fg54,fg53,fg52,fg51,fg50,fg49,fg48,fg47,fg46,fg45,fg44,fg43,fg42,fg41,fg40,fg39,fg38,fg37,fg36,fg35,fg34,fg33,fg32,fg31,fg30,fg29,fg28,fg27,fg26,fg25,fg24,fg23,fg22,fg21,fg20,fg19,fg18,fg17,fg16,fg15,fg14,fg13,fg12,fg11,fg10,fg9,fg8,fg7,fg6,fg5,fg4,fg3,fg2,fg1,fg0}
C {devices/lab_pin.sym} 20 670 0 1 {name=l37 lab=vdd_dco}
C {devices/lab_pin.sym} 20 700 0 1 {name=l38 lab=vdd_dco}
T {MDN, MDP: line driver of each unit, an inverter on vdd_dco; PMOS 2u so that its 0.7 kohm holds the unit's gate at AC ground at 2 f0 (a minimum inverter loses 40 % of the step); NMOS 1u.} -20 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MF[63:0] l=0.53u w=0.53u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 600 0 0 {name=l39 lab=fg63,fg62,fg61,fg60,fg59,fg58,fg57,fg56,fg55,fg54,fg53,fg52,fg51,fg50,fg49,fg48,fg47,fg46,fg45,fg44,fg43,fg42,fg41,fg40,fg39,fg38,fg37,fg36,fg35,fg34,fg33,fg32,fg31,fg30,fg29,fg28,fg27,fg26,fg25,fg24,fg23,fg22,fg21,fg20,fg19,fg18,fg17,fg16,fg15,fg14,fg13,fg12,fg11,fg10,fg9,fg8,fg7,fg6,fg5,fg4,fg3,fg2,fg1,fg0}
C {devices/lab_pin.sym} 420 570 0 1 {name=l40 lab=tail}
C {devices/lab_pin.sym} 420 630 0 1 {name=l41 lab=tail}
C {devices/lab_pin.sym} 420 600 0 1 {name=l42 lab=vss}
T {MF: fine unit, NMOS 0.53u x 0.53u, source and drain on the tail: gate high (line low) inverts it; gate low leaves its overlap and junction: 2.9 fF of tail step at 2 f0 and the tail's 0.53 V, which the tail desensitises to 42 aF of tank (factor 70): +105 kHz a unit at 4.0 GHz typical; local steps 88 to 131 kHz over the fine range (df/dC_tail falls as the tail fills).} 380 660 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 700 600 0 0 {name=CWF[63:0] model=cparasitic C=0.3f spiceprefix=X}
C {devices/lab_pin.sym} 700 570 0 0 {name=l43 lab=fg63,fg62,fg61,fg60,fg59,fg58,fg57,fg56,fg55,fg54,fg53,fg52,fg51,fg50,fg49,fg48,fg47,fg46,fg45,fg44,fg43,fg42,fg41,fg40,fg39,fg38,fg37,fg36,fg35,fg34,fg33,fg32,fg31,fg30,fg29,fg28,fg27,fg26,fg25,fg24,fg23,fg22,fg21,fg20,fg19,fg18,fg17,fg16,fg15,fg14,fg13,fg12,fg11,fg10,fg9,fg8,fg7,fg6,fg5,fg4,fg3,fg2,fg1,fg0}
C {devices/lab_pin.sym} 700 630 0 0 {name=l44 lab=vss}
T {Coarse cell (one per bit, m=2^k): cap_cmim 1.78u x 1.78u (5.0 fF) from each tank node to a switch node; series NMOS 2u between the two switch nodes (differential virtual ground, 0.5 kohm: cell Q about 25); two 0.3u shunts set the switch nodes to vss when on; when off, weak PMOS (0.15u x 1u, gate on the bit) tie each switch node to its own tank node, whose DC is vdd_dco: the switch stays off under the swing and its junctions sit reverse-biased at a defined bias (floating nodes drifted for microseconds: MHz artefacts after carries). Across the cap_cmim the PMOS sees only the part of the swing the cell divides off, so it costs about a tenth of the loss of a pull-up to the supply. On-off step about 3.4 fF a node, 3.3 MHz at 4.0 GHz typical; 127 cells on at the lowest band stay under 40 % of the tank with the wire load.} 900 360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 450 0 0 {name=CA0 model=cap_cmim w=1.78u l=1.78u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 420 0 0 {name=lca0 lab=outp}
C {devices/lab_pin.sym} 900 480 0 0 {name=lcb0 lab=sa0}
C {sg13g2_pr/cap_cmim.sym} 1000 450 0 0 {name=CB0 model=cap_cmim w=1.78u l=1.78u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 420 0 0 {name=lcc0 lab=outn}
C {devices/lab_pin.sym} 1000 480 0 0 {name=lcd0 lab=sb0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 450 0 0 {name=MS0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 450 0 0 {name=lse0 lab=coarse0}
C {devices/lab_pin.sym} 1120 420 0 1 {name=lsf0 lab=sa0}
C {devices/lab_pin.sym} 1120 480 0 1 {name=lsg0 lab=sb0}
C {devices/lab_pin.sym} 1120 450 0 1 {name=lsh0 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 450 0 0 {name=MA0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1200 450 0 0 {name=lai0 lab=coarse0}
C {devices/lab_pin.sym} 1240 420 0 1 {name=laj0 lab=sa0}
C {devices/lab_pin.sym} 1240 480 0 1 {name=lak0 lab=vss}
C {devices/lab_pin.sym} 1240 450 0 1 {name=lal0 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 450 0 0 {name=MB0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 450 0 0 {name=lbi0 lab=coarse0}
C {devices/lab_pin.sym} 1360 420 0 1 {name=lbj0 lab=sb0}
C {devices/lab_pin.sym} 1360 480 0 1 {name=lbk0 lab=vss}
C {devices/lab_pin.sym} 1360 450 0 1 {name=lbl0 lab=vss}
T {bit 0: m=1} 1680 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 580 0 0 {name=CA1 model=cap_cmim w=1.78u l=1.78u m=2 spiceprefix=X}
C {devices/lab_pin.sym} 900 550 0 0 {name=lca1 lab=outp}
C {devices/lab_pin.sym} 900 610 0 0 {name=lcb1 lab=sa1}
C {sg13g2_pr/cap_cmim.sym} 1000 580 0 0 {name=CB1 model=cap_cmim w=1.78u l=1.78u m=2 spiceprefix=X}
C {devices/lab_pin.sym} 1000 550 0 0 {name=lcc1 lab=outn}
C {devices/lab_pin.sym} 1000 610 0 0 {name=lcd1 lab=sb1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 580 0 0 {name=MS1 l=0.13u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 580 0 0 {name=lse1 lab=coarse1}
C {devices/lab_pin.sym} 1120 550 0 1 {name=lsf1 lab=sa1}
C {devices/lab_pin.sym} 1120 610 0 1 {name=lsg1 lab=sb1}
C {devices/lab_pin.sym} 1120 580 0 1 {name=lsh1 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 580 0 0 {name=MA1 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1200 580 0 0 {name=lai1 lab=coarse1}
C {devices/lab_pin.sym} 1240 550 0 1 {name=laj1 lab=sa1}
C {devices/lab_pin.sym} 1240 610 0 1 {name=lak1 lab=vss}
C {devices/lab_pin.sym} 1240 580 0 1 {name=lal1 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 580 0 0 {name=MB1 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 580 0 0 {name=lbi1 lab=coarse1}
C {devices/lab_pin.sym} 1360 550 0 1 {name=lbj1 lab=sb1}
C {devices/lab_pin.sym} 1360 610 0 1 {name=lbk1 lab=vss}
C {devices/lab_pin.sym} 1360 580 0 1 {name=lbl1 lab=vss}
T {bit 1: m=2} 1680 570 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 710 0 0 {name=CA2 model=cap_cmim w=1.78u l=1.78u m=4 spiceprefix=X}
C {devices/lab_pin.sym} 900 680 0 0 {name=lca2 lab=outp}
C {devices/lab_pin.sym} 900 740 0 0 {name=lcb2 lab=sa2}
C {sg13g2_pr/cap_cmim.sym} 1000 710 0 0 {name=CB2 model=cap_cmim w=1.78u l=1.78u m=4 spiceprefix=X}
C {devices/lab_pin.sym} 1000 680 0 0 {name=lcc2 lab=outn}
C {devices/lab_pin.sym} 1000 740 0 0 {name=lcd2 lab=sb2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 710 0 0 {name=MS2 l=0.13u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 710 0 0 {name=lse2 lab=coarse2}
C {devices/lab_pin.sym} 1120 680 0 1 {name=lsf2 lab=sa2}
C {devices/lab_pin.sym} 1120 740 0 1 {name=lsg2 lab=sb2}
C {devices/lab_pin.sym} 1120 710 0 1 {name=lsh2 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 710 0 0 {name=MA2 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1200 710 0 0 {name=lai2 lab=coarse2}
C {devices/lab_pin.sym} 1240 680 0 1 {name=laj2 lab=sa2}
C {devices/lab_pin.sym} 1240 740 0 1 {name=lak2 lab=vss}
C {devices/lab_pin.sym} 1240 710 0 1 {name=lal2 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 710 0 0 {name=MB2 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 710 0 0 {name=lbi2 lab=coarse2}
C {devices/lab_pin.sym} 1360 680 0 1 {name=lbj2 lab=sb2}
C {devices/lab_pin.sym} 1360 740 0 1 {name=lbk2 lab=vss}
C {devices/lab_pin.sym} 1360 710 0 1 {name=lbl2 lab=vss}
T {bit 2: m=4} 1680 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 840 0 0 {name=CA3 model=cap_cmim w=1.78u l=1.78u m=8 spiceprefix=X}
C {devices/lab_pin.sym} 900 810 0 0 {name=lca3 lab=outp}
C {devices/lab_pin.sym} 900 870 0 0 {name=lcb3 lab=sa3}
C {sg13g2_pr/cap_cmim.sym} 1000 840 0 0 {name=CB3 model=cap_cmim w=1.78u l=1.78u m=8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 810 0 0 {name=lcc3 lab=outn}
C {devices/lab_pin.sym} 1000 870 0 0 {name=lcd3 lab=sb3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 840 0 0 {name=MS3 l=0.13u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 840 0 0 {name=lse3 lab=coarse3}
C {devices/lab_pin.sym} 1120 810 0 1 {name=lsf3 lab=sa3}
C {devices/lab_pin.sym} 1120 870 0 1 {name=lsg3 lab=sb3}
C {devices/lab_pin.sym} 1120 840 0 1 {name=lsh3 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 840 0 0 {name=MA3 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1200 840 0 0 {name=lai3 lab=coarse3}
C {devices/lab_pin.sym} 1240 810 0 1 {name=laj3 lab=sa3}
C {devices/lab_pin.sym} 1240 870 0 1 {name=lak3 lab=vss}
C {devices/lab_pin.sym} 1240 840 0 1 {name=lal3 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 840 0 0 {name=MB3 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 840 0 0 {name=lbi3 lab=coarse3}
C {devices/lab_pin.sym} 1360 810 0 1 {name=lbj3 lab=sb3}
C {devices/lab_pin.sym} 1360 870 0 1 {name=lbk3 lab=vss}
C {devices/lab_pin.sym} 1360 840 0 1 {name=lbl3 lab=vss}
T {bit 3: m=8} 1680 830 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 970 0 0 {name=CA4 model=cap_cmim w=1.78u l=1.78u m=16 spiceprefix=X}
C {devices/lab_pin.sym} 900 940 0 0 {name=lca4 lab=outp}
C {devices/lab_pin.sym} 900 1000 0 0 {name=lcb4 lab=sa4}
C {sg13g2_pr/cap_cmim.sym} 1000 970 0 0 {name=CB4 model=cap_cmim w=1.78u l=1.78u m=16 spiceprefix=X}
C {devices/lab_pin.sym} 1000 940 0 0 {name=lcc4 lab=outn}
C {devices/lab_pin.sym} 1000 1000 0 0 {name=lcd4 lab=sb4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 970 0 0 {name=MS4 l=0.13u w=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 970 0 0 {name=lse4 lab=coarse4}
C {devices/lab_pin.sym} 1120 940 0 1 {name=lsf4 lab=sa4}
C {devices/lab_pin.sym} 1120 1000 0 1 {name=lsg4 lab=sb4}
C {devices/lab_pin.sym} 1120 970 0 1 {name=lsh4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 970 0 0 {name=MA4 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1200 970 0 0 {name=lai4 lab=coarse4}
C {devices/lab_pin.sym} 1240 940 0 1 {name=laj4 lab=sa4}
C {devices/lab_pin.sym} 1240 1000 0 1 {name=lak4 lab=vss}
C {devices/lab_pin.sym} 1240 970 0 1 {name=lal4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 970 0 0 {name=MB4 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 970 0 0 {name=lbi4 lab=coarse4}
C {devices/lab_pin.sym} 1360 940 0 1 {name=lbj4 lab=sb4}
C {devices/lab_pin.sym} 1360 1000 0 1 {name=lbk4 lab=vss}
C {devices/lab_pin.sym} 1360 970 0 1 {name=lbl4 lab=vss}
T {bit 4: m=16} 1680 960 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 1100 0 0 {name=CA5 model=cap_cmim w=1.78u l=1.78u m=32 spiceprefix=X}
C {devices/lab_pin.sym} 900 1070 0 0 {name=lca5 lab=outp}
C {devices/lab_pin.sym} 900 1130 0 0 {name=lcb5 lab=sa5}
C {sg13g2_pr/cap_cmim.sym} 1000 1100 0 0 {name=CB5 model=cap_cmim w=1.78u l=1.78u m=32 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1070 0 0 {name=lcc5 lab=outn}
C {devices/lab_pin.sym} 1000 1130 0 0 {name=lcd5 lab=sb5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1100 0 0 {name=MS5 l=0.13u w=2u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 1100 0 0 {name=lse5 lab=coarse5}
C {devices/lab_pin.sym} 1120 1070 0 1 {name=lsf5 lab=sa5}
C {devices/lab_pin.sym} 1120 1130 0 1 {name=lsg5 lab=sb5}
C {devices/lab_pin.sym} 1120 1100 0 1 {name=lsh5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1100 0 0 {name=MA5 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1200 1100 0 0 {name=lai5 lab=coarse5}
C {devices/lab_pin.sym} 1240 1070 0 1 {name=laj5 lab=sa5}
C {devices/lab_pin.sym} 1240 1130 0 1 {name=lak5 lab=vss}
C {devices/lab_pin.sym} 1240 1100 0 1 {name=lal5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1100 0 0 {name=MB5 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 1100 0 0 {name=lbi5 lab=coarse5}
C {devices/lab_pin.sym} 1360 1070 0 1 {name=lbj5 lab=sb5}
C {devices/lab_pin.sym} 1360 1130 0 1 {name=lbk5 lab=vss}
C {devices/lab_pin.sym} 1360 1100 0 1 {name=lbl5 lab=vss}
T {bit 5: m=32} 1680 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 1230 0 0 {name=CA6 model=cap_cmim w=1.78u l=1.78u m=64 spiceprefix=X}
C {devices/lab_pin.sym} 900 1200 0 0 {name=lca6 lab=outp}
C {devices/lab_pin.sym} 900 1260 0 0 {name=lcb6 lab=sa6}
C {sg13g2_pr/cap_cmim.sym} 1000 1230 0 0 {name=CB6 model=cap_cmim w=1.78u l=1.78u m=64 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1200 0 0 {name=lcc6 lab=outn}
C {devices/lab_pin.sym} 1000 1260 0 0 {name=lcd6 lab=sb6}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1230 0 0 {name=MS6 l=0.13u w=2u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 1230 0 0 {name=lse6 lab=coarse6}
C {devices/lab_pin.sym} 1120 1200 0 1 {name=lsf6 lab=sa6}
C {devices/lab_pin.sym} 1120 1260 0 1 {name=lsg6 lab=sb6}
C {devices/lab_pin.sym} 1120 1230 0 1 {name=lsh6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 1230 0 0 {name=MA6 l=0.13u w=0.3u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=lai6 lab=coarse6}
C {devices/lab_pin.sym} 1240 1200 0 1 {name=laj6 lab=sa6}
C {devices/lab_pin.sym} 1240 1260 0 1 {name=lak6 lab=vss}
C {devices/lab_pin.sym} 1240 1230 0 1 {name=lal6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1230 0 0 {name=MB6 l=0.13u w=0.3u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 1230 0 0 {name=lbi6 lab=coarse6}
C {devices/lab_pin.sym} 1360 1200 0 1 {name=lbj6 lab=sb6}
C {devices/lab_pin.sym} 1360 1260 0 1 {name=lbk6 lab=vss}
C {devices/lab_pin.sym} 1360 1230 0 1 {name=lbl6 lab=vss}
T {bit 6: m=64} 1680 1220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 450 0 0 {name=MUA0 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 450 0 0 {name=lua0 lab=coarse0}
C {devices/lab_pin.sym} 1520 480 0 1 {name=lub0 lab=sa0}
C {devices/lab_pin.sym} 1520 420 0 1 {name=luc0 lab=outp}
C {devices/lab_pin.sym} 1520 450 0 1 {name=lud0 lab=vdd_dco}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 450 0 0 {name=MUB0 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1600 450 0 0 {name=lue0 lab=coarse0}
C {devices/lab_pin.sym} 1640 480 0 1 {name=luf0 lab=sb0}
C {devices/lab_pin.sym} 1640 420 0 1 {name=lug0 lab=outn}
C {devices/lab_pin.sym} 1640 450 0 1 {name=luh0 lab=vdd_dco}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 580 0 0 {name=MUA1 l=1u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 580 0 0 {name=lua1 lab=coarse1}
C {devices/lab_pin.sym} 1520 610 0 1 {name=lub1 lab=sa1}
C {devices/lab_pin.sym} 1520 550 0 1 {name=luc1 lab=outp}
C {devices/lab_pin.sym} 1520 580 0 1 {name=lud1 lab=vdd_dco}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 580 0 0 {name=MUB1 l=1u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1600 580 0 0 {name=lue1 lab=coarse1}
C {devices/lab_pin.sym} 1640 610 0 1 {name=luf1 lab=sb1}
C {devices/lab_pin.sym} 1640 550 0 1 {name=lug1 lab=outn}
C {devices/lab_pin.sym} 1640 580 0 1 {name=luh1 lab=vdd_dco}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 710 0 0 {name=MUA2 l=1u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 710 0 0 {name=lua2 lab=coarse2}
C {devices/lab_pin.sym} 1520 740 0 1 {name=lub2 lab=sa2}
C {devices/lab_pin.sym} 1520 680 0 1 {name=luc2 lab=outp}
C {devices/lab_pin.sym} 1520 710 0 1 {name=lud2 lab=vdd_dco}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 710 0 0 {name=MUB2 l=1u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1600 710 0 0 {name=lue2 lab=coarse2}
C {devices/lab_pin.sym} 1640 740 0 1 {name=luf2 lab=sb2}
C {devices/lab_pin.sym} 1640 680 0 1 {name=lug2 lab=outn}
C {devices/lab_pin.sym} 1640 710 0 1 {name=luh2 lab=vdd_dco}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 840 0 0 {name=MUA3 l=1u w=0.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 840 0 0 {name=lua3 lab=coarse3}
C {devices/lab_pin.sym} 1520 870 0 1 {name=lub3 lab=sa3}
C {devices/lab_pin.sym} 1520 810 0 1 {name=luc3 lab=outp}
C {devices/lab_pin.sym} 1520 840 0 1 {name=lud3 lab=vdd_dco}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 840 0 0 {name=MUB3 l=1u w=0.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1600 840 0 0 {name=lue3 lab=coarse3}
C {devices/lab_pin.sym} 1640 870 0 1 {name=luf3 lab=sb3}
C {devices/lab_pin.sym} 1640 810 0 1 {name=lug3 lab=outn}
C {devices/lab_pin.sym} 1640 840 0 1 {name=luh3 lab=vdd_dco}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 970 0 0 {name=MUA4 l=1u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 970 0 0 {name=lua4 lab=coarse4}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=lub4 lab=sa4}
C {devices/lab_pin.sym} 1520 940 0 1 {name=luc4 lab=outp}
C {devices/lab_pin.sym} 1520 970 0 1 {name=lud4 lab=vdd_dco}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 970 0 0 {name=MUB4 l=1u w=0.15u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1600 970 0 0 {name=lue4 lab=coarse4}
C {devices/lab_pin.sym} 1640 1000 0 1 {name=luf4 lab=sb4}
C {devices/lab_pin.sym} 1640 940 0 1 {name=lug4 lab=outn}
C {devices/lab_pin.sym} 1640 970 0 1 {name=luh4 lab=vdd_dco}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1100 0 0 {name=MUA5 l=1u w=0.15u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=lua5 lab=coarse5}
C {devices/lab_pin.sym} 1520 1130 0 1 {name=lub5 lab=sa5}
C {devices/lab_pin.sym} 1520 1070 0 1 {name=luc5 lab=outp}
C {devices/lab_pin.sym} 1520 1100 0 1 {name=lud5 lab=vdd_dco}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 1100 0 0 {name=MUB5 l=1u w=0.15u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1600 1100 0 0 {name=lue5 lab=coarse5}
C {devices/lab_pin.sym} 1640 1130 0 1 {name=luf5 lab=sb5}
C {devices/lab_pin.sym} 1640 1070 0 1 {name=lug5 lab=outn}
C {devices/lab_pin.sym} 1640 1100 0 1 {name=luh5 lab=vdd_dco}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1230 0 0 {name=MUA6 l=1u w=0.15u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 1230 0 0 {name=lua6 lab=coarse6}
C {devices/lab_pin.sym} 1520 1260 0 1 {name=lub6 lab=sa6}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=luc6 lab=outp}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=lud6 lab=vdd_dco}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 1230 0 0 {name=MUB6 l=1u w=0.15u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=lue6 lab=coarse6}
C {devices/lab_pin.sym} 1640 1260 0 1 {name=luf6 lab=sb6}
C {devices/lab_pin.sym} 1640 1200 0 1 {name=lug6 lab=outn}
C {devices/lab_pin.sym} 1640 1230 0 1 {name=luh6 lab=vdd_dco}
