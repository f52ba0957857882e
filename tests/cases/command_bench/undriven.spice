* bgr_0v6 stand-in whose vg reaches only gates and passive devices
.subckt bgr_0v6 vdd vref vss
xmg vref vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
cvg vg vdd 1p
rvg vg vss 1meg
.ends bgr_0v6
