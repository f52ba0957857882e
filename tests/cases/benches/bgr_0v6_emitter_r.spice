* bgr_0v6 with the emitter access resistance of the extracted pnp tile
* netlist/bgr_0v6.spice with 164 Ohm put between Q1 and e1 and 160 Ohm between each Q2 unit and e8

.subckt bgr_0v6 vdd vref vss
* current sources M1 to M3 and the bias copy M4
xm1_1 va vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm1_2 va vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm1_3 va vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm1_4 va vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm1_5 va vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm1_6 va vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm1_7 va vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm1_8 va vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm1_9 va vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm1_10 va vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm1_11 va vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm1_12 va vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm1_13 va vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm1_14 va vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm1_15 va vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm1_16 va vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm2_1 vb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm2_2 vb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm2_3 vb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm2_4 vb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm2_5 vb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm2_6 vb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm2_7 vb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm2_8 vb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm2_9 vb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm2_10 vb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm2_11 vb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm2_12 vb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm2_13 vb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm2_14 vb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm2_15 vb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm2_16 vb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm3_1 d3 vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm3_2 d3 vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm3_3 d3 vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm3_4 d3 vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm3_5 d3 vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm3_6 d3 vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm3_7 d3 vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm3_8 d3 vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm3_9 d3 vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm3_10 d3 vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm3_11 d3 vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm3_12 d3 vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm3_13 d3 vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm3_14 d3 vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm3_15 d3 vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm3_16 d3 vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm4_1 nb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm4_2 nb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm4_3 nb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm4_4 nb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm4_5 nb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm4_6 nb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm4_7 nb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm4_8 nb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm4_9 nb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm4_10 nb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm4_11 nb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm4_12 nb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm4_13 nb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm4_14 nb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm4_15 nb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm4_16 nb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmdp_1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmdp_2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmdp_3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmdp_4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmdp_5 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmdp_6 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmdp_7 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmdp_8 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
* error amplifier: pair on the taps of R2A and R2B, PMOS mirror load, tail from M4
xmla_1 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmla_2 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmla_3 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmla_4 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmla_5 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmla_6 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmla_7 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmla_8 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmla_9 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmla_10 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmla_11 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmla_12 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmla_13 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmla_14 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmla_15 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmla_16 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmlb_1 vg mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmlb_2 vg mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmlb_3 vg mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmlb_4 vg mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmlb_5 vg mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmlb_6 vg mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmlb_7 vg mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmlb_8 vg mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmlb_9 vg mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmlb_10 vg mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmlb_11 vg mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmlb_12 vg mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmlb_13 vg mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmlb_14 vg mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmlb_15 vg mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmlb_16 vg mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmld_1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmld_2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmld_3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmld_4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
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
xmpa_64 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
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
xmt_1 tail nb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
xmt_2 tail nb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
xmb_1 nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
* drain equaliser: the series device holds the drain of M3 at va, driven by the auxiliary amplifier
xms_1 vref sg d3 d3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xms_2 vref sg d3 d3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xms_3 vref sg d3 d3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xms_4 vref sg d3 d3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xms_5 vref sg d3 d3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xms_6 vref sg d3 d3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xms_7 vref sg d3 d3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xms_8 vref sg d3 d3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xmer_1 en vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmen_1 en en vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
xmet_1 et en vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
xmet_2 et en vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
xmea_1 vdd d3 et vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmea_2 vdd d3 et vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmeb_1 ef va et vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmeb_2 ef va et vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmef_1 ef vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmef_2 ef vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmec_1 ek vg ef vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xmec_2 ek vg ef vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xmek_1 ek ek vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
xmeo_1 sg ek vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
xmeo_2 sg ek vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
xmeu_1 sg vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmeu_2 sg vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmed1_1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xmed1_2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xmed2_1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmed2_2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmed3_1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
xmed3_2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4
xmed4_1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmed4_2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xce_1 sg vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xce_2 sg vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xce_3 sg vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xce_4 sg vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* start-up: an inverter on vref pulls vg and the series gate down while vref is low
xs1 su vref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xs2 su vref vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
xs3 vg su vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
xs4 sg su vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
* R1, R2A, R2B and R3 from segments of 11.13 um, a group of k being k segments in parallel, with dummies
xr1_1 vb r1_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr1_2 r1_1 r1_2 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr1_3 r1_2 r1_3 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr1_4 r1_3 vb1 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2at_1 va r2at_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2at_2 r2at_1 r2at_2 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2at_3 r2at_2 r2at_3 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2at_4 r2at_3 r2at_4 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2at_5 r2at_4 r2at_5 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2at_6 r2at_5 r2at_6 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2at_7 r2at_6 r2at_7 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2at_8 r2at_7 r2at_8 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2at_9 r2at_8 r2at_9 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2at_10 r2at_8 r2at_9 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2at_11 r2at_9 ta vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2at_12 r2at_9 ta vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2at_13 r2at_9 ta vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2ab_1 ta r2ab_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2ab_2 r2ab_1 r2ab_2 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2ab_3 r2ab_2 r2ab_3 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2ab_4 r2ab_3 r2ab_4 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2ab_5 r2ab_4 r2ab_5 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2ab_6 r2ab_5 r2ab_6 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2ab_7 r2ab_6 r2ab_7 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2ab_8 r2ab_7 r2ab_8 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2ab_9 r2ab_8 r2ab_9 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2ab_10 r2ab_9 r2ab_10 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2ab_11 r2ab_10 r2ab_11 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2ab_12 r2ab_11 r2ab_12 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2ab_13 r2ab_12 r2ab_13 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2ab_14 r2ab_13 r2ab_14 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2ab_15 r2ab_14 r2ab_15 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2ab_16 r2ab_15 r2ab_16 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2ab_17 r2ab_16 r2ab_17 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2ab_18 r2ab_17 r2ab_18 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2ab_19 r2ab_18 r2ab_19 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2ab_20 r2ab_19 r2ab_20 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2ab_21 r2ab_20 r2ab_21 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2ab_22 r2ab_21 r2ab_22 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2ab_23 r2ab_22 r2ab_23 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2ab_24 r2ab_23 r2ab_24 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2ab_25 r2ab_24 r2ab_25 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2ab_26 r2ab_25 r2ab_26 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2ab_27 r2ab_26 r2ab_27 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2ab_28 r2ab_27 vss vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2ab_29 r2ab_27 vss vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2ab_30 r2ab_27 vss vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bt_1 vb r2bt_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bt_2 r2bt_1 r2bt_2 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bt_3 r2bt_2 r2bt_3 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bt_4 r2bt_3 r2bt_4 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bt_5 r2bt_4 r2bt_5 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bt_6 r2bt_5 r2bt_6 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bt_7 r2bt_6 r2bt_7 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bt_8 r2bt_7 r2bt_8 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bt_9 r2bt_8 r2bt_9 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bt_10 r2bt_8 r2bt_9 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bt_11 r2bt_9 tb vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bt_12 r2bt_9 tb vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bt_13 r2bt_9 tb vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bb_1 tb r2bb_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bb_2 r2bb_1 r2bb_2 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bb_3 r2bb_2 r2bb_3 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bb_4 r2bb_3 r2bb_4 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bb_5 r2bb_4 r2bb_5 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bb_6 r2bb_5 r2bb_6 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bb_7 r2bb_6 r2bb_7 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bb_8 r2bb_7 r2bb_8 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bb_9 r2bb_8 r2bb_9 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bb_10 r2bb_9 r2bb_10 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bb_11 r2bb_10 r2bb_11 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bb_12 r2bb_11 r2bb_12 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bb_13 r2bb_12 r2bb_13 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bb_14 r2bb_13 r2bb_14 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bb_15 r2bb_14 r2bb_15 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bb_16 r2bb_15 r2bb_16 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bb_17 r2bb_16 r2bb_17 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bb_18 r2bb_17 r2bb_18 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bb_19 r2bb_18 r2bb_19 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bb_20 r2bb_19 r2bb_20 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bb_21 r2bb_20 r2bb_21 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bb_22 r2bb_21 r2bb_22 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bb_23 r2bb_22 r2bb_23 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bb_24 r2bb_23 r2bb_24 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bb_25 r2bb_24 r2bb_25 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bb_26 r2bb_25 r2bb_26 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bb_27 r2bb_26 r2bb_27 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bb_28 r2bb_27 vss vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bb_29 r2bb_27 vss vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr2bb_30 r2bb_27 vss vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr3_1 vref r3_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr3_2 r3_1 r3_2 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr3_3 r3_2 r3_3 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr3_4 r3_3 r3_4 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr3_5 r3_4 r3_5 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr3_6 r3_5 r3_6 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr3_7 r3_6 r3_7 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr3_8 r3_7 r3_8 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr3_9 r3_8 r3_9 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr3_10 r3_9 r3_10 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr3_11 r3_10 r3_11 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr3_12 r3_11 r3_12 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr3_13 r3_12 r3_13 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr3_14 r3_13 r3_14 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr3_15 r3_14 r3_15 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr3_16 r3_15 r3_16 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr3_17 r3_16 r3_17 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr3_18 r3_17 r3_18 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr3_19 r3_17 r3_18 vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr3_20 r3_18 vss vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr3_21 r3_18 vss vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr3_22 r3_18 vss vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xr3_23 r3_18 vss vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xrd_1 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xrd_2 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xrd_3 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
xrd_4 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=11.13
* compensation from vg to vdd, MIM units
* capacitors across R2A and R2B above the taps, matched to the pair's gate capacitance
xcla_1 va ta sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xclb_1 vb tb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcla_2 va ta sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xclb_2 vb tb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcla_3 va ta sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xclb_3 vb tb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcla_4 va ta sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xclb_4 vb tb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcla_5 va ta sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xclb_5 vb tb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcla_6 va ta sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xclb_6 vb tb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcla_7 va ta sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xclb_7 vb tb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcla_8 va ta sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xclb_8 vb tb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcla_9 va ta sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xclb_9 vb tb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcla_10 va ta sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xclb_10 vb tb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcla_11 va ta sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xclb_11 vb tb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcla_12 va ta sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xclb_12 vb tb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcla_13 va ta sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xclb_13 vb tb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcla_14 va ta sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xclb_14 vb tb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_1 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_2 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_3 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_4 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_5 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_6 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_7 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_8 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_9 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_10 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_11 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_12 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_13 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_14 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_15 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_16 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_17 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_18 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_19 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_20 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_21 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_22 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_23 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_24 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_25 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_26 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_27 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_28 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_29 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_30 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_31 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_32 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_33 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_34 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_35 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_36 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_37 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_38 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_39 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_40 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_41 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_42 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_43 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_44 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_45 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_46 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_47 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_48 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_49 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_50 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_51 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_52 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_53 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_54 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_55 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_56 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_57 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_58 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_59 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_60 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_61 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_62 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_63 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_64 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_65 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_66 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_67 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_68 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_69 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_70 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_71 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_72 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_73 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_74 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_75 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_76 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_77 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_78 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_79 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_80 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_81 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_82 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_83 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_84 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_85 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_86 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_87 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_88 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_89 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_90 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_91 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_92 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_93 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_94 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_95 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_96 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_97 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_98 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_99 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_100 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_101 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_102 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_103 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_104 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_105 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_106 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_107 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_108 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_109 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_110 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_111 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_112 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_113 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_114 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_115 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_116 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_117 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_118 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_119 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_120 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_121 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_122 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_123 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_124 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_125 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_126 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_127 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_128 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_129 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_130 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_131 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_132 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_133 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_134 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_135 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_136 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_137 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_138 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_139 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_140 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_141 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc_142 vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* output capacitance from vref to vss, MIM units
xco_1 vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xco_2 vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xco_3 vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xco_4 vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xco_5 vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xco_6 vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xco_7 vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xco_8 vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xco_9 vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xco_10 vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xco_11 vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xco_12 vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xco_13 vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xco_14 vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xco_15 vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xco_16 vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xco_17 vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xco_18 vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xco_19 vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xco_20 vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xco_21 vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xco_22 vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xco_23 vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xco_24 vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xco_25 vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Q1 at the centre of the 3x3 array, Q2 the eight around it
xq va vb1 vss giarb_pnp_array
.ends bgr_0v6

* pnp array, as netlist/giarb_pnp_array.spice
.subckt giarb_pnp_array e1 e8 vss
xq1 vss vss e1_q1 sky130_fd_pr__pnp_05v5_W0p68L0p68
re_q1 e1 e1_q1 164
xq2_1 vss vss e8_q2_1 sky130_fd_pr__pnp_05v5_W0p68L0p68
re_q2_1 e8 e8_q2_1 160
xq2_2 vss vss e8_q2_2 sky130_fd_pr__pnp_05v5_W0p68L0p68
re_q2_2 e8 e8_q2_2 160
xq2_3 vss vss e8_q2_3 sky130_fd_pr__pnp_05v5_W0p68L0p68
re_q2_3 e8 e8_q2_3 160
xq2_4 vss vss e8_q2_4 sky130_fd_pr__pnp_05v5_W0p68L0p68
re_q2_4 e8 e8_q2_4 160
xq2_5 vss vss e8_q2_5 sky130_fd_pr__pnp_05v5_W0p68L0p68
re_q2_5 e8 e8_q2_5 160
xq2_6 vss vss e8_q2_6 sky130_fd_pr__pnp_05v5_W0p68L0p68
re_q2_6 e8 e8_q2_6 160
xq2_7 vss vss e8_q2_7 sky130_fd_pr__pnp_05v5_W0p68L0p68
re_q2_7 e8 e8_q2_7 160
xq2_8 vss vss e8_q2_8 sky130_fd_pr__pnp_05v5_W0p68L0p68
re_q2_8 e8 e8_q2_8 160
.ends giarb_pnp_array
