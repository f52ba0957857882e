* Mirror with m1 of 6 fingers, the rest even: three rows of five
.subckt bgr_0v6 vdd vref vss
xm1_1 va vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm1_2 va vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm1_3 va vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm1_4 va vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm1_5 va vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm1_6 va vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm2_1 vb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm2_2 vb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm2_3 vb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm2_4 vb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm3_1 d3 vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm3_2 d3 vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm3_3 d3 vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm3_4 d3 vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm4_1 nb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm4_2 nb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm4_3 nb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm4_4 nb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmla_1 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmla_2 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmla_3 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmla_4 mir mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmlb_1 vg mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmlb_2 vg mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmlb_3 vg mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmlb_4 vg mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmlb_5 vg mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmlb_6 vg mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmlb_7 vg mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmlb_8 vg mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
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
xmdp_11 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmdp_12 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmld_1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmld_2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmld_3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmld_4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmld_5 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmld_6 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmld_7 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xmld_8 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xms_1 vref sg d3 d3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xms_2 vref sg d3 d3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xms_3 vref sg d3 d3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xms_4 vref sg d3 d3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
.ends bgr_0v6
