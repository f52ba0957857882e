magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect 0 58 82 82
rect 0 24 24 58
rect 58 24 82 58
rect 0 0 82 24
<< psubdiffcont >>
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
<< end >>
