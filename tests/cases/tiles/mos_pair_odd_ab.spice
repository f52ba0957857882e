* Pair of 6 and 8 fingers with 4 dummies, mpa written first: one row of seven leaves
.subckt bgr_0v6 vdd vref vss
xmpa_1 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_2 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_3 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_4 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_5 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_6 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_1 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_2 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_3 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_4 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_5 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_6 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_7 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_8 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmnd_1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmnd_2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmnd_3 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmnd_4 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
.ends bgr_0v6
