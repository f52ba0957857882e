magic
tech sky130A
magscale 1 2
timestamp 0
<< xpolycontact >>
rect 40 2666 178 3098
rect 40 40 178 472
<< xpolyres >>
rect 40 472 178 2666
<< viali >>
rect 52 2718 166 3046
rect 52 92 166 420
<< metal1 >>
rect 40 3046 178 3058
rect 40 2718 52 3046
rect 166 2718 178 3046
rect 40 2706 178 2718
rect 40 420 178 432
rect 40 92 52 420
rect 166 92 178 420
rect 40 80 178 92
<< labels >>
rlabel metal1 40 80 178 432 0 a
port 1 nsew
rlabel metal1 40 2706 178 3058 0 b
port 2 nsew
<< properties >>
string FIXED_BBOX 0 0 218 3138
<< end >>
