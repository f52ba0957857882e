* Pair of 16 and 16 fingers with 16 dummies: four rows of four leaves
.subckt bgr_0v6 vdd vref vss
xmpa_1 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_2 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_3 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_4 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_5 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_6 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_7 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_8 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_9 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_10 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_11 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_12 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_13 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_14 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_15 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_16 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_1 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_2 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_3 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_4 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_5 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_6 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_7 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_8 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_9 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_10 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_11 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_12 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_13 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_14 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_15 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_16 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmnd_1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmnd_2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmnd_3 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmnd_4 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmnd_5 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmnd_6 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmnd_7 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmnd_8 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmnd_9 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmnd_10 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmnd_11 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmnd_12 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmnd_13 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmnd_14 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmnd_15 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmnd_16 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
.ends bgr_0v6
