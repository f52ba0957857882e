magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 0 5028 1160
<< pmoslvt >>
rect 1714 226 3314 1026
<< pdiff >>
rect 1639 998 1714 1026
rect 1639 254 1651 998
rect 1685 254 1714 998
rect 1639 226 1714 254
rect 3314 998 3389 1026
rect 3314 254 3343 998
rect 3377 254 3389 998
rect 3314 226 3389 254
<< pdiffc >>
rect 1651 254 1685 998
rect 3343 254 3377 998
<< nsubdiff >>
rect 36 94 4992 118
rect 36 60 60 94
rect 4968 60 4992 94
rect 36 36 4992 60
<< nsubdiffcont >>
rect 60 60 4968 94
<< poly >>
rect 1714 1108 3314 1124
rect 1714 1074 1730 1108
rect 3298 1074 3314 1108
rect 22 200 1622 1052
rect 1714 1026 3314 1074
rect 1714 200 3314 226
rect 3406 200 5006 1052
rect 22 166 38 200
rect 72 166 1622 200
rect 22 150 1622 166
rect 3406 166 4956 200
rect 4990 166 5006 200
rect 3406 150 5006 166
<< polycont >>
rect 1730 1074 3298 1108
rect 38 166 72 200
rect 4956 166 4990 200
<< locali >>
rect 1714 1074 1726 1108
rect 3302 1074 3314 1108
rect 1651 998 1685 1014
rect 1651 238 1685 254
rect 3343 998 3377 1014
rect 3343 238 3377 254
rect 38 200 72 216
rect 38 118 72 166
rect 4956 200 4990 216
rect 4956 118 4990 166
rect 0 94 5028 118
rect 0 60 60 94
rect 4968 60 5028 94
rect 0 36 5028 60
<< viali >>
rect 1726 1074 1730 1108
rect 1730 1074 3298 1108
rect 3298 1074 3302 1108
rect 1651 254 1685 998
rect 3343 254 3377 998
rect 60 60 4968 94
<< metal1 >>
rect 1714 1108 3314 1114
rect 1714 1074 1726 1108
rect 3302 1074 3314 1108
rect 1714 1068 3314 1074
rect 1645 998 1691 1014
rect 1645 254 1651 998
rect 1685 254 1691 998
rect 1645 146 1691 254
rect 3337 998 3383 1014
rect 3337 254 3343 998
rect 3377 254 3383 998
rect 3337 238 3383 254
rect 0 94 5028 118
rect 0 60 60 94
rect 4968 60 5028 94
rect 0 36 5028 60
<< labels >>
rlabel metal1 3337 238 3383 1014 0 d
port 1 nsew
rlabel metal1 1714 1068 3314 1114 0 g
port 2 nsew
rlabel metal1 1645 146 1691 198 0 s
port 3 nsew
rlabel metal1 0 36 5028 118 0 b
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 5028 1160
<< end >>
