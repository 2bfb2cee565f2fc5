v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_mirror: 800 uA in, RC-filtered gate bias of the DCO tail (4:1 with dco_core's MT: 3.2 mA).} -400 -300 0 0 0.3 0.3 {}
T {The filter sets the tail's baseband noise, which the tail's ISF mean turns into phase noise at 1 MHz; its last resistor's noise at the tail gate beyond the corner is 4kT/(w^2 tau C), so tau C is the figure; tau sets the start-up that BIAS_WAIT covers (0.1 % of the tail current in 8.6 tau from iref off).} -400 -270 0 0 0.2 0.2 {}
T {vdd_dco is not used (port kept for the architecture's list); 0.96 mW from the 800 uA reference.} -400 -230 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -180 0 0 {name=p1 lab=iref}
C {devices/opin.sym} -400 -160 0 0 {name=p2 lab=vbias}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=vdd_dco}
C {devices/iopin.sym} -400 -120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MD l=0.5u w=24u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {MD: diode, 16 fingers of 1.5u/0.5u, the tail's finger (same L: a 1u diode of the same W/L gave 2.3 mA, not 3.1): tail = 64/16 x 800 uA = 3.2 mA. Its flicker, through the filter, was a third of the mirror's noise at 1 MHz with one finger at 50 uA and would set it once the filter's own noise is low; 16 fingers at 16 times the current cut its gate noise 12 dB (the tail's noise from the diode falls with the ratio).} -20 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RF w=0.5e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l5 lab=iref}
C {devices/lab_pin.sym} 200 30 0 0 {name=l6 lab=vbias}
T {RF: rppd 0.5u x 4u, 2.0 to 2.4 kohm over the corners: with MCF, tau about 0.65 us (the tail within 0.1 % in 4.8 to 5.5 us); only the gates' leakage flows in it (0.5 to 0.7 mV).  A larger R with a smaller C has the same noise at 1 MHz for the same tau C but settles longer, and the thin-oxide capacitor's leakage through it shifts the tail (1 to 2 mV a us of tau).} 180 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MCF l=10u w=20u ng=2 m=120 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=vbias}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 420 30 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l10 lab=vss}
T {MCF: filter capacitor, 120 NMOS units of 20u x 10u, gate to vss (referred to the tail's source, not to the supply: no pushing), 24000 um2, about 280 pF at the 0.55 to 0.68 V bias (11.8 fF/um2; a MIM capacitor gives 1.5 fF/um2).  tau C about 1.8e-16 s F keeps the mirror's noise at the tail gate at 1.6 to 2.0 nV/rtHz at 1 MHz, 19 dB below the first cut (220 kohm, 2.4 pF: 14 to 18 nV/rtHz); the thin oxide sees 0.55 to 0.68 V, inside its 1.5 V rating.} 380 60 0 0 0.15 0.15 {}
