magic
tech sky130A
magscale 1 2
timestamp 0
<< xpolycontact >>
rect 40 2668 178 3100
rect 40 40 178 472
<< xpolyres >>
rect 40 472 178 2668
<< viali >>
rect 52 2720 166 3048
rect 52 92 166 420
<< metal1 >>
rect 40 3048 178 3060
rect 40 2720 52 3048
rect 166 2720 178 3048
rect 40 2708 178 2720
rect 40 420 178 432
rect 40 92 52 420
rect 166 92 178 420
rect 40 80 178 92
<< labels >>
rlabel metal1 40 80 178 432 0 a
port 1 nsew
rlabel metal1 40 2708 178 3060 0 b
port 2 nsew
<< properties >>
string FIXED_BBOX 0 0 218 3140
<< end >>
