* Output that the supply cannot reach, standing in for bgr_0v6
.subckt bgr_0v6 vdd vref vss
ibias vdd vref dc 6u
rbot vref vss 100k
.ends bgr_0v6
