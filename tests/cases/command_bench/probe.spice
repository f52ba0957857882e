* Devices on vg of every kind that the probe sorts
.subckt bgr_0v6 vdd vref vss
xmp vg vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmn vg ta vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmg vref vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xms vdd vb vg vss
+ sky130_fd_pr__nfet_01v8_lvt w=4 l=1
gx vg 0 ta 0 1e-6
gc ta 0 vg 0 1e-6
fx 0 vg vsense 2
vsense vb 0 dc 0
ib vdd vg dc 1u
ex vref 0 vg 0 1
xcc vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
rvg vg 0 1meg
cvg vg 0 1p
xr vg ta vss sky130_fd_pr__res_xhigh_po_0p69 l=10
.ends bgr_0v6
