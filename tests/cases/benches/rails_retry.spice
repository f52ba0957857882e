* Stand-in that reaches its working point only with the faster ramp. The
* supply's rise kicks k through ck, and a kick over 0.52 V latches k at 1 V,
* which the 0.5 us ramp gives (0.6 V) and the 1 us ramp does not (0.44 V).
* VREF sits at 1.4 V until k latches.
.subckt bgr_0v6 vdd vref vss
ck vdd k 1n
rk k vss 1k
bk vss k i = 0.5m * (1 + tanh((v(k) - 0.52) / 0.01))
bref vref vss v = 0.6 + (v(vdd) - 0.4) * (1 - tanh((v(k) - 0.75) / 0.01)) / 2
* supply current and nodes of a running block
iload vdd vss dc 5u
vva va vss 0.83
vvb vb vss 0.83
vvg vg vss 0.58
vta ta vss 0.63
vtb tb vss 0.63
.ends bgr_0v6
