* Two-pole loop standing in for bgr_0v6, its output set to 0.5688 V at 1.2 V,
* just under the start row's floor. The loop is that of loop_pm50.spice.
.subckt bgr_0v6 vdd vref vss
g1 vg vss x vss 1m
r1 vg vss 1meg
c1 vg vss 1.6n
e2 xa vss vg vss 1
r2 xa x 1k
c2 x vss 1.8n
eout vref vss vdd vss 0.474
* nodes that the benches hold to the rails
vva va vss 0.83
vvb vb vss 0.83
vta ta vss 0.63
vtb tb vss 0.63
.ends bgr_0v6
