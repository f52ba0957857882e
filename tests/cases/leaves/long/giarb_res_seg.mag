magic
tech sky130A
magscale 1 2
timestamp 0
<< xpolycontact >>
rect 40 2667 178 3099
rect 40 40 178 472
<< xpolyres >>
rect 40 472 178 2667
<< viali >>
rect 52 2719 166 3047
rect 52 92 166 420
<< metal1 >>
rect 40 3047 178 3059
rect 40 2719 52 3047
rect 166 2719 178 3047
rect 40 2707 178 2719
rect 40 420 178 432
rect 40 92 52 420
rect 166 92 178 420
rect 40 80 178 92
<< labels >>
rlabel metal1 40 80 178 432 0 a
port 1 nsew
rlabel metal1 40 2707 178 3059 0 b
port 2 nsew
<< properties >>
string FIXED_BBOX 0 0 218 3139
<< end >>
