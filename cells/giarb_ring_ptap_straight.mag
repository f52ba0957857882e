magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect 0 58 680 82
rect 0 24 24 58
rect 656 24 680 58
rect 0 0 680 24
<< psubdiffcont >>
rect 24 24 656 58
<< locali >>
rect 0 58 680 82
rect 0 24 24 58
rect 656 24 680 58
rect 0 0 680 24
<< viali >>
rect 24 24 656 58
<< metal1 >>
rect 0 58 680 82
rect 0 24 24 58
rect 656 24 680 58
rect 0 0 680 24
<< end >>
