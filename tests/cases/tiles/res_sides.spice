* The even array with R3 in three stages from vb1 to va, so that one of them would lie on both sides of the row
.subckt bgr_small vdd vref vss
xr1_1 vb r1_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr1_2 r1_1 vb1 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2at_1 va r2at_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2at_2 r2at_1 ta vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2ab_1 ta r2ab_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2ab_2 r2ab_1 r2ab_2 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2ab_3 r2ab_2 r2ab_3 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2ab_4 r2ab_3 vss vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bt_1 vb r2bt_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bt_2 r2bt_1 tb vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bb_1 tb r2bb_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bb_2 r2bb_1 r2bb_2 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bb_3 r2bb_2 r2bb_3 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bb_4 r2bb_3 vss vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr3_1 vb1 r3_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr3_2 r3_1 r3_2 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr3_3 r3_2 va vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xrd_1 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xrd_2 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
.ends bgr_small
