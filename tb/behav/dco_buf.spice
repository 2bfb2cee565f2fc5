* dco_buf (behavioural stand-in, tb/behav: for the quick loop only, never product)
* Same name and ports as the real cell: a comparator on the tank's differential voltage,
* rail to rail (vss..vdd_ck), its edge a 0.3 V tanh of the 1 V differential swing (about 25 ps,
* several time steps, so edges keep their sub-step timing). Draws no supply current.
.subckt dco_buf inp inn out outb vdd_ck vss
bo out vss v = 0.5 * v(vdd_ck,vss) * (1 + tanh((v(inp) - v(inn)) / 0.3))
bob outb vss v = 0.5 * v(vdd_ck,vss) * (1 - tanh((v(inp) - v(inn)) / 0.3))
.ends dco_buf
