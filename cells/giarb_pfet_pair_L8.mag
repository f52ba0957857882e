magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 0 6720 1160
<< pmoslvt >>
rect 1714 226 3314 1026
rect 3406 226 5006 1026
<< pdiff >>
rect 1639 998 1714 1026
rect 1639 254 1651 998
rect 1685 254 1714 998
rect 1639 226 1714 254
rect 3314 998 3406 1026
rect 3314 254 3343 998
rect 3377 254 3406 998
rect 3314 226 3406 254
rect 5006 998 5081 1026
rect 5006 254 5035 998
rect 5069 254 5081 998
rect 5006 226 5081 254
<< pdiffc >>
rect 1651 254 1685 998
rect 3343 254 3377 998
rect 5035 254 5069 998
<< nsubdiff >>
rect 36 94 6684 118
rect 36 60 60 94
rect 6660 60 6684 94
rect 36 36 6684 60
<< nsubdiffcont >>
rect 60 60 6660 94
<< poly >>
rect 1714 1108 5006 1124
rect 1714 1074 1730 1108
rect 4990 1074 5006 1108
rect 1714 1058 5006 1074
rect 22 200 1622 1052
rect 1714 1026 3314 1058
rect 3406 1026 5006 1058
rect 1714 200 3314 226
rect 3406 200 5006 226
rect 5098 200 6698 1052
rect 22 166 38 200
rect 72 166 1622 200
rect 22 150 1622 166
rect 5098 166 6648 200
rect 6682 166 6698 200
rect 5098 150 6698 166
<< polycont >>
rect 1730 1074 4990 1108
rect 38 166 72 200
rect 6648 166 6682 200
<< locali >>
rect 1714 1074 1726 1108
rect 4994 1074 5006 1108
rect 1651 998 1685 1014
rect 1651 238 1685 254
rect 3343 998 3377 1014
rect 3343 238 3377 254
rect 5035 998 5069 1014
rect 5035 238 5069 254
rect 38 200 72 216
rect 38 118 72 166
rect 6648 200 6682 216
rect 6648 118 6682 166
rect 0 94 6720 118
rect 0 60 60 94
rect 6660 60 6720 94
rect 0 36 6720 60
<< viali >>
rect 1726 1074 1730 1108
rect 1730 1074 4990 1108
rect 4990 1074 4994 1108
rect 1651 254 1685 998
rect 3343 254 3377 998
rect 5035 254 5069 998
rect 60 60 6660 94
<< metal1 >>
rect 1714 1108 5006 1114
rect 1714 1074 1726 1108
rect 4994 1074 5006 1108
rect 1714 1068 5006 1074
rect 1645 998 1691 1014
rect 1645 254 1651 998
rect 1685 254 1691 998
rect 1645 198 1691 254
rect 3337 998 3383 1014
rect 3337 254 3343 998
rect 3377 254 3383 998
rect 3337 238 3383 254
rect 5029 998 5075 1014
rect 5029 254 5035 998
rect 5069 254 5075 998
rect 5029 198 5075 254
rect 1645 146 5075 198
rect 0 94 6720 118
rect 0 60 60 94
rect 6660 60 6720 94
rect 0 36 6720 60
<< labels >>
rlabel metal1 3337 238 3383 1014 0 d
port 1 nsew
rlabel metal1 1714 1068 5006 1114 0 g
port 2 nsew
rlabel metal1 1645 146 5075 198 0 s
port 3 nsew
rlabel metal1 0 36 6720 118 0 b
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 6720 1160
<< end >>
