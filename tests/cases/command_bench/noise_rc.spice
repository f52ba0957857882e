* Kit resistors and a capacitor at vref standing in for bgr_0v6, biased by a
* noiseless current source
.subckt bgr_0v6 vdd vref vss
ibias vdd vref dc 4u
xr_1 vref mid vss sky130_fd_pr__res_xhigh_po_0p69 l=20
xr_2 mid vss vss sky130_fd_pr__res_xhigh_po_0p69 l=20
xr_3 vref vss vss sky130_fd_pr__res_xhigh_po_0p69 l=40
cv vref vss 10p
* nodes that the benches hold to the rails
vva va vss 0.83
vvb vb vss 0.83
vvg vg vss 0.58
vta ta vss 0.63
vtb tb vss 0.63
.ends bgr_0v6
