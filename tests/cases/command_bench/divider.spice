* Kit resistor divider standing in for bgr_0v6
.subckt bgr_0v6 vdd vref vss
rtop vdd vref 100k
xrbot_1 vref mid vss sky130_fd_pr__res_xhigh_po_0p69 l=20
* a narrow segment written over two lines
xrbot_2 mid tap vss sky130_fd_pr__res_xhigh_po_0p35
+ l = 10 $ continued
xleg tap vss giarb_leg
xrd vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=20
.ends bgr_0v6

.subckt giarb_leg top vss
xr_1 top vss vss sky130_fd_pr__res_xhigh_po_0p69 l=20
.ends giarb_leg
