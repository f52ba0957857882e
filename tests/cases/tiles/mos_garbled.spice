* Garbled netlist: a pair finger cut short
.subckt bgr_0v6 vdd vref vss
xmpa_1 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpa_2 mir tb
.ends bgr_0v6
