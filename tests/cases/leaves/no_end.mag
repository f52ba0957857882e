magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -43 -43 125 125
<< nsubdiff >>
rect 0 58 82 82
rect 0 24 24 58
rect 58 24 82 58
rect 0 0 82 24
<< nsubdiffcont >>
rect 24 24 58 58
<< locali >>
rect 0 58 82 82
rect 0 24 24 58
rect 58 24 82 58
rect 0 0 82 24
<< viali >>
rect 24 24 58 58
<< metal1 >>
rect 0 58 82 82
rect 0 24 24 58
rect 58 24 82 58
rect 0 0 82 24
<< labels >>
rlabel metal1 0 0 82 82 0 tap
port 1 nsew
<< properties >>
string FIXED_BBOX 0 0 82 82
