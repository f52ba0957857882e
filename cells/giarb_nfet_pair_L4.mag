magic
tech sky130A
magscale 1 2
timestamp 0
<< nmoslvt >>
rect 914 226 1714 1026
rect 1806 226 2606 1026
<< ndiff >>
rect 839 998 914 1026
rect 839 254 851 998
rect 885 254 914 998
rect 839 226 914 254
rect 1714 998 1806 1026
rect 1714 254 1743 998
rect 1777 254 1806 998
rect 1714 226 1806 254
rect 2606 998 2681 1026
rect 2606 254 2635 998
rect 2669 254 2681 998
rect 2606 226 2681 254
<< ndiffc >>
rect 851 254 885 998
rect 1743 254 1777 998
rect 2635 254 2669 998
<< psubdiff >>
rect 36 94 3484 118
rect 36 60 60 94
rect 3460 60 3484 94
rect 36 36 3484 60
<< psubdiffcont >>
rect 60 60 3460 94
<< poly >>
rect 914 1108 2606 1124
rect 914 1074 930 1108
rect 2590 1074 2606 1108
rect 914 1058 2606 1074
rect 22 200 822 1052
rect 914 1026 1714 1058
rect 1806 1026 2606 1058
rect 914 200 1714 226
rect 1806 200 2606 226
rect 2698 200 3498 1052
rect 22 166 38 200
rect 72 166 822 200
rect 22 150 822 166
rect 2698 166 3448 200
rect 3482 166 3498 200
rect 2698 150 3498 166
<< polycont >>
rect 930 1074 2590 1108
rect 38 166 72 200
rect 3448 166 3482 200
<< locali >>
rect 914 1074 926 1108
rect 2594 1074 2606 1108
rect 851 998 885 1014
rect 851 238 885 254
rect 1743 998 1777 1014
rect 1743 238 1777 254
rect 2635 998 2669 1014
rect 2635 238 2669 254
rect 38 200 72 216
rect 38 118 72 166
rect 3448 200 3482 216
rect 3448 118 3482 166
rect 0 94 3520 118
rect 0 60 60 94
rect 3460 60 3520 94
rect 0 36 3520 60
<< viali >>
rect 926 1074 930 1108
rect 930 1074 2590 1108
rect 2590 1074 2594 1108
rect 851 254 885 998
rect 1743 254 1777 998
rect 2635 254 2669 998
rect 60 60 3460 94
<< metal1 >>
rect 914 1108 2606 1114
rect 914 1074 926 1108
rect 2594 1074 2606 1108
rect 914 1068 2606 1074
rect 845 998 891 1014
rect 845 254 851 998
rect 885 254 891 998
rect 845 198 891 254
rect 1737 998 1783 1014
rect 1737 254 1743 998
rect 1777 254 1783 998
rect 1737 238 1783 254
rect 2629 998 2675 1014
rect 2629 254 2635 998
rect 2669 254 2675 998
rect 2629 198 2675 254
rect 845 146 2675 198
rect 0 94 3520 118
rect 0 60 60 94
rect 3460 60 3520 94
rect 0 36 3520 60
<< labels >>
rlabel metal1 1737 238 1783 1014 0 d
port 1 nsew
rlabel metal1 914 1068 2606 1114 0 g
port 2 nsew
rlabel metal1 845 146 2675 198 0 s
port 3 nsew
rlabel metal1 0 36 3520 118 0 b
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 3520 1160
<< end >>
