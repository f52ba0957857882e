* Amplified resistor noise standing in for bgr_0v6, 151.5 uV from 10 Hz to
* 100 kHz at 27 C
.subckt bgr_0v6 vdd vref vss
ibias vdd n dc 0.51u
rn n vss 100k
cn n vss 1p
eout vref vss n vss 11.78
* supply current and nodes of a running block
iload vdd vss dc 4u
vva va vss 0.83
vvb vb vss 0.83
vvg vg vss 0.58
vta ta vss 0.63
vtb tb vss 0.63
.ends bgr_0v6
