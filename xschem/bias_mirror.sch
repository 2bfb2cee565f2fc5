v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_mirror: 50 uA in, RC-filtered gate bias of the DCO tail (64:1 with dco_core's MT), first cut.} -400 -260 0 0 0.3 0.3 {}
T {vdd_dco is not used by this first cut (port kept for the architecture's list); 60 uW from the 50 uA reference.} -400 -230 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -180 0 0 {name=p1 lab=iref}
C {devices/opin.sym} -400 -160 0 0 {name=p2 lab=vbias}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=vdd_dco}
C {devices/iopin.sym} -400 -120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MD l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {MD: diode, one finger (1.5u/0.5u) of the tail's 64, same L and finger width for matching: tail = 64 x 50 uA = 3.2 mA.} -20 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 200 0 0 0 {name=RF w=0.5e-6 l=68e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l5 lab=iref}
C {devices/lab_pin.sym} 200 30 0 0 {name=l6 lab=vbias}
T {RF: rhigh 0.5u x 68u, about 200 kohm; no DC current flows in it.} 180 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MCF l=10u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=vbias}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 420 30 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l10 lab=vss}
T {MCF: filter capacitor, NMOS 20u x 10u gate to vss (referred to the tail's source, not to the supply): about 2 pF at the 0.55 V bias; with RF a pole near 0.4 MHz that keeps the diode's and RF's noise off the tail at 2 f0 and past 1 MHz (first cut, guess: the phase-noise bench sizes it).} 380 60 0 0 0.15 0.15 {}
