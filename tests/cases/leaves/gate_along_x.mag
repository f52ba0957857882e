magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 0 0 800 200
rect 0 400 800 600
<< nmoslvt >>
rect 0 200 800 400
<< end >>
