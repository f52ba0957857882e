magic
tech sky130A
magscale 1 2
timestamp 0
<< metal3 >>
rect 0 0 2168 2168
<< mimcap >>
rect 84 2044 2084 2084
rect 84 124 124 2044
rect 2044 124 2084 2044
rect 84 84 2084 124
<< mimcapcontact >>
rect 124 124 2044 2044
<< metal4 >>
rect 84 2044 2084 2084
rect 84 124 124 2044
rect 2044 124 2084 2044
rect 84 84 2084 124
<< labels >>
rlabel metal4 84 84 2084 2084 0 top
port 1 nsew
rlabel metal3 0 0 2168 56 0 bottom
port 2 nsew
<< properties >>
string FIXED_BBOX 0 0 2168 2168
<< end >>
