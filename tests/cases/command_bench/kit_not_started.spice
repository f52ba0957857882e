* Kit resistor at vref of a block that has not started: no supply current,
* VREF, va, vb and the taps at zero, and vg at the supply
.subckt bgr_0v6 vdd vref vss
xr_1 vref vss vss sky130_fd_pr__res_xhigh_po_0p69 l=20
* nodes
vva va vss 0
vvb vb vss 0
bvg vg vss v = v(vdd)
vta ta vss 0
vtb tb vss 0
.ends bgr_0v6
