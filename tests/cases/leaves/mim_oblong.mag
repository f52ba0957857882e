magic
tech sky130A
magscale 1 2
timestamp 0
<< metal3 >>
rect 0 0 2168 2568
<< mimcap >>
rect 84 84 2084 2484
<< end >>
