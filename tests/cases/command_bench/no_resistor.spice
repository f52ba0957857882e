* Divider of plain resistors standing in for bgr_0v6
.subckt bgr_0v6 vdd vref vss
rtop vdd vref 100k
rbot vref vss 100k
xmd vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
.ends bgr_0v6
