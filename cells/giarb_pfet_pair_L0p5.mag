magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 0 720 1160
<< pmoslvt >>
rect 214 226 314 1026
rect 406 226 506 1026
<< pdiff >>
rect 139 998 214 1026
rect 139 254 151 998
rect 185 254 214 998
rect 139 226 214 254
rect 314 998 406 1026
rect 314 254 343 998
rect 377 254 406 998
rect 314 226 406 254
rect 506 998 581 1026
rect 506 254 535 998
rect 569 254 581 998
rect 506 226 581 254
<< pdiffc >>
rect 151 254 185 998
rect 343 254 377 998
rect 535 254 569 998
<< nsubdiff >>
rect 36 94 684 118
rect 36 60 60 94
rect 660 60 684 94
rect 36 36 684 60
<< nsubdiffcont >>
rect 60 60 660 94
<< poly >>
rect 214 1108 506 1124
rect 214 1074 230 1108
rect 490 1074 506 1108
rect 214 1058 506 1074
rect 22 200 122 1052
rect 214 1026 314 1058
rect 406 1026 506 1058
rect 214 200 314 226
rect 406 200 506 226
rect 598 200 698 1052
rect 22 166 38 200
rect 72 166 122 200
rect 22 150 122 166
rect 598 166 648 200
rect 682 166 698 200
rect 598 150 698 166
<< polycont >>
rect 230 1074 490 1108
rect 38 166 72 200
rect 648 166 682 200
<< locali >>
rect 214 1074 226 1108
rect 494 1074 506 1108
rect 151 998 185 1014
rect 151 238 185 254
rect 343 998 377 1014
rect 343 238 377 254
rect 535 998 569 1014
rect 535 238 569 254
rect 38 200 72 216
rect 38 118 72 166
rect 648 200 682 216
rect 648 118 682 166
rect 0 94 720 118
rect 0 60 60 94
rect 660 60 720 94
rect 0 36 720 60
<< viali >>
rect 226 1074 230 1108
rect 230 1074 490 1108
rect 490 1074 494 1108
rect 151 254 185 998
rect 343 254 377 998
rect 535 254 569 998
rect 60 60 660 94
<< metal1 >>
rect 214 1108 506 1114
rect 214 1074 226 1108
rect 494 1074 506 1108
rect 214 1068 506 1074
rect 145 998 191 1014
rect 145 254 151 998
rect 185 254 191 998
rect 145 198 191 254
rect 337 998 383 1014
rect 337 254 343 998
rect 377 254 383 998
rect 337 238 383 254
rect 529 998 575 1014
rect 529 254 535 998
rect 569 254 575 998
rect 529 198 575 254
rect 145 146 575 198
rect 0 94 720 118
rect 0 60 60 94
rect 660 60 720 94
rect 0 36 720 60
<< labels >>
rlabel metal1 337 238 383 1014 0 d
port 1 nsew
rlabel metal1 214 1068 506 1114 0 g
port 2 nsew
rlabel metal1 145 146 575 198 0 s
port 3 nsew
rlabel metal1 0 36 720 118 0 b
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 720 1160
<< end >>
