* Divider standing in for bgr_0v6, 39.9 dB from vdd to vref
.subckt bgr_0v6 vdd vref vss
rtop vdd vref 978.55k
rbot vref vss 10k
.ends bgr_0v6
