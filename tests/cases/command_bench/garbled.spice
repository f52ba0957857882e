* Kit resistor with a node missing
.subckt bgr_0v6 vdd vref vss
rtop vdd vref 100k
xrbot vref vss sky130_fd_pr__res_xhigh_po_0p69 l=20
.ends bgr_0v6
