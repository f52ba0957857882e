* giarb_res_seg: one res_xhigh_po segment of 0.69 x 11.14 um
* The body is drawn 10.98 um long, because Magic adds 0.16 um of contact
* extension to the length that it extracts.

.subckt giarb_res_seg a b
xr a b vss sky130_fd_pr__res_xhigh_po_0p69 l=11.14
.ends giarb_res_seg
