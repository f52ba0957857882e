* Block that has not started: no supply current, VREF, va, vb and the taps
* at zero, and vg at the supply
.subckt bgr_0v6 vdd vref vss
bref vref vss v = 0
* nodes
vva va vss 0
vvb vb vss 0
bvg vg vss v = v(vdd)
vta ta vss 0
vtb tb vss 0
.ends bgr_0v6
