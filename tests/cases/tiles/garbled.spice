* Garbled netlist: a parameter written among the nodes
.subckt bgr_0v6 vdd vref vss
xm1_1 va vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8
xm1_2 va w=4 vg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=8
.ends bgr_0v6
