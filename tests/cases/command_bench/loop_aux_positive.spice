* Two-pole auxiliary loop of the wrong sign at sg standing in for bgr_0v6.
* The stage gaux does not invert, so the loop is positive feedback and has
* no phase margin. The main loop at vg is that of loop_pm75.spice.
.subckt bgr_0v6 vdd vref vss
* main loop
g1 vg vss x vss 1m
r1 vg vss 1meg
c1 vg vss 1.6n
e2 xa vss vg vss 1
r2 xa x 1k
c2 x vss 0.45n
* auxiliary loop
eva va vss vdd vss 0.5
gaux vss sg d3 va 1m
rsg sg vss 100k
csg sg vss 1.6n
eser ds vss sg vss 1
rser ds d3 1k
cd3 d3 vss 1.2n
eout vref vss vdd vss 0.5
* nodes that the benches hold to the rails
vvb vb vss 0.83
vta ta vss 0.63
vtb tb vss 0.63
.ends bgr_0v6
