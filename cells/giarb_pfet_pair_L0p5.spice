* giarb_pfet_pair_L0p5: two lvt pfet fingers of W 4 um and L 0.5 um with a dummy gate at each end

.subckt giarb_pfet_pair_L0p5 d g s b
xa d g s b sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xb s g d b sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
.ends giarb_pfet_pair_L0p5
