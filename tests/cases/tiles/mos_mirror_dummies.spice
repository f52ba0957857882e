* Mirror of the committed counts with 14 dummy fingers, where two rows of three draw 12
.subckt bgr_0v6 vdd vref vss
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
xmdp_1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmdp_2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmdp_3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmdp_4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmdp_5 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmdp_6 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmdp_7 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmdp_8 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmdp_9 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmdp_10 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmld_1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmld_2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmld_3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmld_4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xms_1 vref sg d3 d3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xms_2 vref sg d3 d3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xms_3 vref sg d3 d3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xms_4 vref sg d3 d3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xms_5 vref sg d3 d3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xms_6 vref sg d3 d3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xms_7 vref sg d3 d3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xms_8 vref sg d3 d3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
.ends bgr_0v6
