* giarb_nfet_pair_L1: two lvt nfet fingers of W 4 um and L 1 um with a dummy gate at each end

.subckt giarb_nfet_pair_L1 d g s b
xa d g s b sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xb s g d b sky130_fd_pr__nfet_01v8_lvt w=4 l=1
.ends giarb_nfet_pair_L1
