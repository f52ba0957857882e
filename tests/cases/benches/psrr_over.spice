* Divider standing in for bgr_0v6, 40.1 dB from vdd to vref
.subckt bgr_0v6 vdd vref vss
rtop vdd vref 1001.6k
rbot vref vss 10k
* supply current and nodes of a running block
iload vdd vss dc 4u
vva va vss 0.83
vvb vb vss 0.83
vvg vg vss 0.58
vta ta vss 0.63
vtb tb vss 0.63
.ends bgr_0v6
