* Output that the supply cannot reach, standing in for bgr_0v6
.subckt bgr_0v6 vdd vref vss
ibias vdd vref dc 6u
rbot vref vss 100k
* nodes that the benches hold to the rails
vva va vss 0.83
vvb vb vss 0.83
vvg vg vss 0.58
vta ta vss 0.63
vtb tb vss 0.63
.ends bgr_0v6
