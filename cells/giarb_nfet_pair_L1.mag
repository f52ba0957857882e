magic
tech sky130A
magscale 1 2
timestamp 0
<< nmoslvt >>
rect 314 226 514 1026
rect 606 226 806 1026
<< ndiff >>
rect 239 998 314 1026
rect 239 254 251 998
rect 285 254 314 998
rect 239 226 314 254
rect 514 998 606 1026
rect 514 254 543 998
rect 577 254 606 998
rect 514 226 606 254
rect 806 998 881 1026
rect 806 254 835 998
rect 869 254 881 998
rect 806 226 881 254
<< ndiffc >>
rect 251 254 285 998
rect 543 254 577 998
rect 835 254 869 998
<< psubdiff >>
rect 36 94 1084 118
rect 36 60 60 94
rect 1060 60 1084 94
rect 36 36 1084 60
<< psubdiffcont >>
rect 60 60 1060 94
<< poly >>
rect 314 1108 806 1124
rect 314 1074 330 1108
rect 790 1074 806 1108
rect 314 1058 806 1074
rect 22 200 222 1052
rect 314 1026 514 1058
rect 606 1026 806 1058
rect 314 200 514 226
rect 606 200 806 226
rect 898 200 1098 1052
rect 22 166 38 200
rect 72 166 222 200
rect 22 150 222 166
rect 898 166 1048 200
rect 1082 166 1098 200
rect 898 150 1098 166
<< polycont >>
rect 330 1074 790 1108
rect 38 166 72 200
rect 1048 166 1082 200
<< locali >>
rect 314 1074 326 1108
rect 794 1074 806 1108
rect 251 998 285 1014
rect 251 238 285 254
rect 543 998 577 1014
rect 543 238 577 254
rect 835 998 869 1014
rect 835 238 869 254
rect 38 200 72 216
rect 38 118 72 166
rect 1048 200 1082 216
rect 1048 118 1082 166
rect 0 94 1120 118
rect 0 60 60 94
rect 1060 60 1120 94
rect 0 36 1120 60
<< viali >>
rect 326 1074 330 1108
rect 330 1074 790 1108
rect 790 1074 794 1108
rect 251 254 285 998
rect 543 254 577 998
rect 835 254 869 998
rect 60 60 1060 94
<< metal1 >>
rect 314 1108 806 1114
rect 314 1074 326 1108
rect 794 1074 806 1108
rect 314 1068 806 1074
rect 245 998 291 1014
rect 245 254 251 998
rect 285 254 291 998
rect 245 198 291 254
rect 537 998 583 1014
rect 537 254 543 998
rect 577 254 583 998
rect 537 238 583 254
rect 829 998 875 1014
rect 829 254 835 998
rect 869 254 875 998
rect 829 198 875 254
rect 245 146 875 198
rect 0 94 1120 118
rect 0 60 60 94
rect 1060 60 1120 94
rect 0 36 1120 60
<< labels >>
rlabel metal1 537 238 583 1014 0 d
port 1 nsew
rlabel metal1 314 1068 806 1114 0 g
port 2 nsew
rlabel metal1 245 146 875 198 0 s
port 3 nsew
rlabel metal1 0 36 1120 118 0 b
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 1120 1160
<< end >>
