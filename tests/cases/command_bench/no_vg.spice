* bgr_0v6 stand-in without the net vg
.subckt bgr_0v6 vdd vref vss
rtop vdd vref 100k
rbot vref vss 100k
.ends bgr_0v6
