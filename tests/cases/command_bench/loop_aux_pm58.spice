* Two-pole auxiliary loop at sg standing in for bgr_0v6, with a phase margin
* of 58.3 deg by hand. The inverting stage gaux senses d3 against va and
* drives sg into rsg and csg, and the follower eser sets d3 through rser and
* cd3 as the series device does.
*
*   A0 = gm rsg = 1 mS x 100 kOhm = 100 (40 dB)
*   p1 = 1 / (2 pi rsg csg) = 1 / (2 pi x 100 kOhm x 1.6 nF) = 994.7 Hz
*   p2 = 1 / (2 pi rser cd3) = 1 / (2 pi x 1 kOhm x 1.2 nF) = 132.6 kHz
*   (1 + (fc/p1)^2) (1 + (fc/p2)^2) = A0^2, solved as a quadratic in fc^2,
*   gives fc = 84.0 kHz
*   PM = 180 - atan(fc/p1) - atan(fc/p2) = 180 - 89.32 - 32.35 = 58.3 deg
*
* The main loop at vg is that of loop_pm75.spice, so a probe on the wrong
* net reads about 75 deg.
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
gaux sg vss d3 va 1m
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
