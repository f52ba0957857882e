* Pair side of 63 fingers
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
xmpa_17 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_18 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_19 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_20 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_21 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_22 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_23 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_24 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_25 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_26 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_27 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_28 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_29 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_30 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_31 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_32 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_33 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_34 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_35 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_36 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_37 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_38 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_39 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_40 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_41 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_42 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_43 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_44 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_45 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_46 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_47 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_48 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_49 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_50 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_51 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_52 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_53 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_54 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_55 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_56 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_57 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_58 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_59 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_60 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_61 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_62 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_63 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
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
xmpb_17 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_18 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_19 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_20 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_21 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_22 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_23 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_24 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_25 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_26 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_27 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_28 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_29 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_30 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_31 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_32 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_33 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_34 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_35 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_36 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_37 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_38 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_39 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_40 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_41 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_42 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_43 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_44 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_45 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_46 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_47 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_48 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_49 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_50 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_51 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_52 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_53 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_54 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_55 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_56 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_57 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_58 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_59 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_60 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_61 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_62 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_63 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpb_64 vg ta tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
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
