* coil: centre-tapped differential inductor of the DCO tank, pi model (outside the drawn cell).
* Ports: p n ct   (ct to vdd_dco at the level above)
* The kit has no inductor model, so this is the one block built of ideal elements.
*
* L_diff = 2.0 nH x {coil_lscale}: at 4.0 GHz it asks 0.79 pF differential (1.58 pF a node), so
*   - the coarse LSB of 4.1 MHz is 3.2 fF a node (cap_cmim unit cells of practical size),
*   - a fine unit of 115 kHz is 45 aF effective, near the published 50 aF, so the desensitised
*     tail unit stays about 1 fF,
*   - R_p = Q w L = 550 ohm differential (Q 11): 1 V peak differential from about 3 mA of tail
*     current (class-B: A = 2/pi I R_p), Leeson estimate near -122 dBc/Hz at 1 MHz with F = 2,
*     8 dB inside the -114 aim.
* Halves (L1 from p, L2 towards n, so that the differential fluxes add): k = 0.6 between them (a symmetric spiral's typical coupling); each half L_h with
*   2 L_h (1 + k) = L_diff; the common-mode inductance seen through ct is L_h (1 - k) / 2.
* Series R: each half R_h = w (L_diff/2) / Q at 4 GHz, so the differential Q is {coil_q} there.
* Substrate: 35 fF from each end to a patterned ground shield of 25 ohm (w R C = 0.02: the shield
*   keeps the substrate loss below 1 % of the tank's), an estimate of a 2 nH, 2-turn top-metal coil.
.subckt coil p n ct
.param ldiff = {2.0n*coil_lscale}
.param kc = 0.6
.param lh = {ldiff/(2*(1+kc))}
.param rh = {2*3.14159265*4.0g*(ldiff/2)/coil_q}
L1 p  m1 {lh}
R1 m1 ct {rh}
L2 m2 n  {lh}
R2 ct m2 {rh}
K12 L1 L2 {kc}
Csp p  sp 35f
Rsp sp 0  25   $ the shield is tied to the global ground
Csn n  sn 35f
Rsn sn 0  25
.ends coil
