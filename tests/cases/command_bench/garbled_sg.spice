* Auxiliary loop standing in for bgr_0v6, its series device on sg written
* without the body node
.subckt bgr_0v6 vdd vref vss
eva va vss vdd vss 0.5
gaux sg vss d3 va 1m
rsg sg vss 100k
csg sg vss 1.6n
xmser vref sg d3 sky130_fd_pr__pfet_01v8_lvt w=4 l=1
.ends bgr_0v6
