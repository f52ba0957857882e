magic
tech sky130A
magscale 1 2
timestamp 0
<< xpolycontact >>
rect 40 2669 178 3101
rect 40 40 178 472
<< xpolyres >>
rect 40 472 178 2669
<< viali >>
rect 52 2721 166 3049
rect 52 92 166 420
<< metal1 >>
rect 40 3049 178 3061
rect 40 2721 52 3049
rect 166 2721 178 3049
rect 40 2709 178 2721
rect 40 420 178 432
rect 40 92 52 420
rect 166 92 178 420
rect 40 80 178 92
<< labels >>
rlabel metal1 40 80 178 432 0 a
port 1 nsew
rlabel metal1 40 2709 178 3061 0 b
port 2 nsew
<< properties >>
string FIXED_BBOX 0 0 218 3141
<< end >>
