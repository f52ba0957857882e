magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 82 82
use giarb_ring_ntap_corner corner_0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 82 82
<< end >>
