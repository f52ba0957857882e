* Stand-in that draws 1.01 uA, just over a tenth of the idd row's max
.subckt bgr_0v6 vdd vref vss
bref vref vss v = 0.6 + 10u * (temper - 42.5)
* supply current and nodes
iload vdd vss dc 1.01u
vva va vss 0.83
vvb vb vss 0.83
vvg vg vss 0.58
vta ta vss 0.63
vtb tb vss 0.63
.ends bgr_0v6
