* Divider standing in for bgr_0v6, 40.1 dB from vdd to vref
.subckt bgr_0v6 vdd vref vss
rtop vdd vref 1001.6k
rbot vref vss 10k
.ends bgr_0v6
