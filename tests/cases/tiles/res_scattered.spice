* One segment per group, so the odd segments cannot all sit at the centre
.subckt bgr_small vdd vref vss
xr1_1 vb vb1 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2at_1 va ta vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2ab_1 ta vss vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bt_1 vb tb vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bb_1 tb vss vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr3_1 vref vss vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xrd_1 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xrd_2 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
.ends bgr_small
