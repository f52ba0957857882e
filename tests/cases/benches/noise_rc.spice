* Plain resistors and a capacitor at vref standing in for bgr_0v6, biased by
* a noiseless current source
.subckt bgr_0v6 vdd vref vss
ibias vdd vref dc 4u
r_1 vref mid 60k
r_2 mid vss 60k
r_3 vref vss 120k
cv vref vss 10p
* nodes that the benches hold to the rails
vva va vss 0.83
vvb vb vss 0.83
vvg vg vss 0.58
vta ta vss 0.63
vtb tb vss 0.63
.ends bgr_0v6
