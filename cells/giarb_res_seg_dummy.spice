* giarb_res_seg_dummy: the resistor segment with its ends tied, for the ends of an array
* The body is drawn 10.98 um long, because Magic adds 0.16 um of contact
* extension to the length that it extracts.

.subckt giarb_res_seg_dummy a
xr a a vss sky130_fd_pr__res_xhigh_po_0p69 l=11.14
.ends giarb_res_seg_dummy
