* giarb_mim_unit: one cap_mim_m3_1 unit of 10 x 10 um, top plate on metal4

.subckt giarb_mim_unit top bottom
xc top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends giarb_mim_unit
