* Kit resistor whose length ngspice cannot read
.subckt bgr_0v6 vdd vref vss
rtop vdd vref 100k
xrbot vref vss vss sky130_fd_pr__res_xhigh_po_0p69 l=twenty
.ends bgr_0v6
