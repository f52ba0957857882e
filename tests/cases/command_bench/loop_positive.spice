* Two-pole loop of the wrong sign standing in for bgr_0v6. The stage gm1
* into r1 and c1 does not invert, so the loop is positive feedback.
.subckt bgr_0v6 vdd vref vss
g1 vss vg x vss 1m
r1 vg vss 1meg
c1 vg vss 1.6n
e2 xa vss vg vss 1
r2 xa x 1k
c2 x vss 1.8n
eout vref vss vdd vss 0.5
* nodes that the benches hold to the rails
vva va vss 0.83
vvb vb vss 0.83
vta ta vss 0.63
vtb tb vss 0.63
.ends bgr_0v6
