* giarb_nfet_finger_L4: one lvt nfet finger of W 4 um and L 4 um with a dummy gate at each end

.subckt giarb_nfet_finger_L4 d g s b
xa d g s b sky130_fd_pr__nfet_01v8_lvt w=4 l=4
.ends giarb_nfet_finger_L4
