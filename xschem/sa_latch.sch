v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sa_latch: StrongARM arbiter of the bang-bang detector, clocked by REF.} -600 -580 0 0 0.3 0.3 {}
T {It compares DIV against REF itself: M1 (gate divi) and M2 (gate refi), one matched pair behind matched buffers, so the decision} -600 -550 0 0 0.2 0.2 {}
T {flips where the two rising edges cross, by symmetry, whenever the latch evaluates (no aperture delay to trim).} -600 -530 0 0 0.2 0.2 {}
T {REF low: outputs precharged high; x1/x2 charge through M3/M4 (no x precharge: the outputs start to fall} -600 -510 0 0 0.2 0.2 {}
T {while the input ramps still differ). outn falls when the DIV edge came first (DIV above REF): outn -> sr_latch s_b.} -600 -490 0 0 0.2 0.2 {}
T {Offset mean +- 3 sigma, 30 kit mismatch samples, REF through ref_buf from a 50 ohm source, DIV through div_drv (tb/pd_offset.sp; signoff sim build/dev/pd.toml pd_offset -j 2,} -600 -470 0 0 0.2 0.2 {}
T {working tree at 6344c8c, uncommitted): typ -1.41..+2.22 ps, slow -2.08..+3.00, fast -0.96..+1.67; nominal tie +0.27, +0.24, +0.23 ps (blocks bench, detector part).} -600 -450 0 0 0.2 0.2 {}
T {Unequal edges: the first buffer stage switches later on a slower edge, so DIV at 30 ps against REF at 40 ps (0-100 %) moves} -600 -430 0 0 0.2 0.2 {}
T {the flip by +2.0 ps and DIV at 50 ps by -2.0 ps (typ; -2.4 slow): ref_buf and div_drv give REF and DIV equal edges at every corner.} -600 -410 0 0 0.2 0.2 {}
C {devices/ipin.sym} -560 -380 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -560 -350 0 0 {name=p2 lab=div}
C {devices/opin.sym} -480 -380 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -480 -350 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -560 -320 0 0 {name=p5 lab=vdd_ck}
C {devices/iopin.sym} -560 -290 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -330 0 1 {name=l1 lab=vdd_ck}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l2 lab=ref}
C {devices/lab_pin.sym} -180 -270 0 1 {name=l3 lab=outn}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l4 lab=vdd_ck}
T {M7: precharges outn while REF is low (4 ns); small, adds little load} -330 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -300 0 0 {name=M5 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -40 -330 0 1 {name=l5 lab=vdd_ck}
C {devices/lab_pin.sym} -80 -300 0 0 {name=l6 lab=outp}
C {devices/lab_pin.sym} -40 -270 0 1 {name=l7 lab=outn}
C {devices/lab_pin.sym} -40 -300 0 1 {name=l8 lab=vdd_ck}
T {M5/M6: PMOS half of the latch; 0.2 ps/10 mV of offset, 2u x 0.2u keeps it small} -100 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=M6 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l9 lab=vdd_ck}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l10 lab=outn}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l11 lab=outp}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l12 lab=vdd_ck}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -300 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 -330 0 1 {name=l13 lab=vdd_ck}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l14 lab=ref}
C {devices/lab_pin.sym} 260 -270 0 1 {name=l15 lab=outp}
C {devices/lab_pin.sym} 260 -300 0 1 {name=l16 lab=vdd_ck}
T {M8: precharges outp, as M7} 280 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -150 0 0 {name=M3 l=0.2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -40 -180 0 1 {name=l17 lab=outn}
C {devices/lab_pin.sym} -80 -150 0 0 {name=l18 lab=outp}
C {devices/lab_pin.sym} -40 -120 0 1 {name=l19 lab=x1}
C {devices/lab_pin.sym} -40 -150 0 1 {name=l20 lab=vss}
T {M3/M4: NMOS half of the latch, 8u x 0.2u (sigma Vt 3.1 mV: 0.16 ps a sigma typ, 0.23 slow; 4u gave 0.19 and 0.29);} -420 -200 0 0 0.15 0.15 {}
T {L 0.2u where the kit's NMOS current hardly moves with L (dl mismatch near zero)} -420 -185 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -150 0 0 {name=M4 l=0.2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -180 0 1 {name=l21 lab=outp}
C {devices/lab_pin.sym} 80 -150 0 0 {name=l22 lab=outn}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l23 lab=x2}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 0 0 0 {name=M1 l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -40 -30 0 1 {name=l25 lab=x1}
C {devices/lab_pin.sym} -80 0 0 0 {name=l26 lab=divi}
C {devices/lab_pin.sym} -40 30 0 1 {name=l27 lab=tail}
C {devices/lab_pin.sym} -40 0 0 1 {name=l28 lab=vss}
T {M1 (divi) / M2 (refi): the compared pair, 4u x 0.2u (sigma Vt 4.4 mV: 0.13 ps a sigma typ, 0.20 slow); its gate} -420 50 0 0 0.15 0.15 {}
T {loads MPD2, whose delay sets the largest term (below): 8u lowered the pair's term and raised MPD2's, no gain} -420 65 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M2 l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l29 lab=x2}
C {devices/lab_pin.sym} 80 0 0 0 {name=l30 lab=refi}
C {devices/lab_pin.sym} 120 30 0 1 {name=l31 lab=tail}
C {devices/lab_pin.sym} 120 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 150 0 0 {name=MT l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 40 120 0 1 {name=l33 lab=tail}
C {devices/lab_pin.sym} 0 150 0 0 {name=l34 lab=ref}
C {devices/lab_pin.sym} 40 180 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 40 150 0 1 {name=l36 lab=vss}
T {MT: tail, 32u: a strong tail lets the latch decide while the REF and DIV ramps still differ;} 80 170 0 0 0.15 0.15 {}
T {offset sigma 0.78 ps at 8u, 0.6 at 16u, 0.53 at 32u (typ, Vt terms); ref takes 71 fF with its buffer} 80 185 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 -200 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 400 -230 0 0 {name=l37 lab=outp}
C {devices/lab_pin.sym} 400 -170 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 -200 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 480 -230 0 0 {name=l39 lab=outn}
C {devices/lab_pin.sym} 480 -170 0 0 {name=l40 lab=vss}
T {C1/C2: estimated wire to sr_latch, until drawn} 380 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -60 0 0 {name=MPD1 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -880 -90 0 1 {name=lpD1s lab=vdd_ck}
C {devices/lab_pin.sym} -920 -60 0 0 {name=lpD1g lab=div}
C {devices/lab_pin.sym} -880 -30 0 1 {name=lpD1d lab=dvn}
C {devices/lab_pin.sym} -880 -60 0 1 {name=lpD1b lab=vdd_ck}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 60 0 0 {name=MND1 l=0.2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -880 30 0 1 {name=lnD1d lab=dvn}
C {devices/lab_pin.sym} -920 60 0 0 {name=lnD1g lab=div}
C {devices/lab_pin.sym} -880 90 0 1 {name=lnD1s lab=vss}
C {devices/lab_pin.sym} -880 60 0 1 {name=lnD1b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -750 -60 0 0 {name=MPD2 l=0.2u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -730 -90 0 1 {name=lpD2s lab=vdd_ck}
C {devices/lab_pin.sym} -770 -60 0 0 {name=lpD2g lab=dvn}
C {devices/lab_pin.sym} -730 -30 0 1 {name=lpD2d lab=divi}
C {devices/lab_pin.sym} -730 -60 0 1 {name=lpD2b lab=vdd_ck}
C {sg13g2_pr/sg13_lv_nmos.sym} -750 60 0 0 {name=MND2 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -730 30 0 1 {name=lnD2d lab=divi}
C {devices/lab_pin.sym} -770 60 0 0 {name=lnD2g lab=dvn}
C {devices/lab_pin.sym} -730 90 0 1 {name=lnD2s lab=vss}
C {devices/lab_pin.sym} -730 60 0 1 {name=lnD2b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 240 0 0 {name=MPR1 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -880 210 0 1 {name=lpR1s lab=vdd_ck}
C {devices/lab_pin.sym} -920 240 0 0 {name=lpR1g lab=ref}
C {devices/lab_pin.sym} -880 270 0 1 {name=lpR1d lab=rfn}
C {devices/lab_pin.sym} -880 240 0 1 {name=lpR1b lab=vdd_ck}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 360 0 0 {name=MNR1 l=0.2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -880 330 0 1 {name=lnR1d lab=rfn}
C {devices/lab_pin.sym} -920 360 0 0 {name=lnR1g lab=ref}
C {devices/lab_pin.sym} -880 390 0 1 {name=lnR1s lab=vss}
C {devices/lab_pin.sym} -880 360 0 1 {name=lnR1b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -750 240 0 0 {name=MPR2 l=0.2u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -730 210 0 1 {name=lpR2s lab=vdd_ck}
C {devices/lab_pin.sym} -770 240 0 0 {name=lpR2g lab=rfn}
C {devices/lab_pin.sym} -730 270 0 1 {name=lpR2d lab=refi}
C {devices/lab_pin.sym} -730 240 0 1 {name=lpR2b lab=vdd_ck}
C {sg13g2_pr/sg13_lv_nmos.sym} -750 360 0 0 {name=MNR2 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -730 330 0 1 {name=lnR2d lab=refi}
C {devices/lab_pin.sym} -770 360 0 0 {name=lnR2g lab=rfn}
C {devices/lab_pin.sym} -730 390 0 1 {name=lnR2s lab=vss}
C {devices/lab_pin.sym} -730 360 0 1 {name=lnR2b lab=vss}
T {MPD1/MND1, MPD2/MND2: DIV input buffer, two inverters; the pair's gates kick back when the REF-clocked tail falls, and the} -1000 -520 0 0 0.15 0.15 {}
T {buffer keeps that off DIV. Only rising edges are judged: MND1 (8u x 0.2u, NMOS: current hardly moves with L; 3.1 mV sigma Vt)} -1000 -500 0 0 0.15 0.15 {}
T {and MPD2 (12u x 0.2u, ng=2) carry them; MPD1 and MND2 (0.5u) only restore dvn and divi in the 4 ns of DIV low. A PMOS's} -1000 -480 0 0 0.15 0.15 {}
T {current moves 1 % a 2 nm of L (the kit's L mismatch) and its L also loads stage 1, so MPD2 is the largest term (0.29 ps a sigma of L} -1000 -460 0 0 0.15 0.15 {}
T {typ, 0.39 slow) and is sized for the shortest two-stage delay (4u/2u at L 0.13u gave 0.66 ps). The skew puts stage 1's trip point low} -1000 -440 0 0 0.15 0.15 {}
T {(earlier in the ramp: 0.20 ps a ps of ramp time, 0.22 before). Div takes 24 fF over its rise. MPR1/MNR1, MPR2/MNR2: the same buffer on REF into M2,} -1000 -420 0 0 0.15 0.15 {}
T {so the pair sees matched edges; the tail and precharge stay on the raw REF port (they switch before the buffered edges and judge nothing).} -1000 -400 0 0 0.15 0.15 {}
