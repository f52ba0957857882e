magic
tech sky130A
magscale 1 2
timestamp 0
<< nmoslvt >>
rect 914 226 1714 1026
<< ndiff >>
rect 839 998 914 1026
rect 839 254 851 998
rect 885 254 914 998
rect 839 226 914 254
rect 1714 998 1789 1026
rect 1714 254 1743 998
rect 1777 254 1789 998
rect 1714 226 1789 254
<< ndiffc >>
rect 851 254 885 998
rect 1743 254 1777 998
<< psubdiff >>
rect 36 94 2592 118
rect 36 60 60 94
rect 2568 60 2592 94
rect 36 36 2592 60
<< psubdiffcont >>
rect 60 60 2568 94
<< poly >>
rect 914 1108 1714 1124
rect 914 1074 930 1108
rect 1698 1074 1714 1108
rect 22 200 822 1052
rect 914 1026 1714 1074
rect 914 200 1714 226
rect 1806 200 2606 1052
rect 22 166 38 200
rect 72 166 822 200
rect 22 150 822 166
rect 1806 166 2556 200
rect 2590 166 2606 200
rect 1806 150 2606 166
<< polycont >>
rect 930 1074 1698 1108
rect 38 166 72 200
rect 2556 166 2590 200
<< locali >>
rect 914 1074 926 1108
rect 1702 1074 1714 1108
rect 851 998 885 1014
rect 851 238 885 254
rect 1743 998 1777 1014
rect 1743 238 1777 254
rect 38 200 72 216
rect 38 118 72 166
rect 2556 200 2590 216
rect 2556 118 2590 166
rect 0 94 2628 118
rect 0 60 60 94
rect 2568 60 2628 94
rect 0 36 2628 60
<< viali >>
rect 926 1074 930 1108
rect 930 1074 1698 1108
rect 1698 1074 1702 1108
rect 851 254 885 998
rect 1743 254 1777 998
rect 60 60 2568 94
<< metal1 >>
rect 914 1108 1714 1114
rect 914 1074 926 1108
rect 1702 1074 1714 1108
rect 914 1068 1714 1074
rect 845 998 891 1014
rect 845 254 851 998
rect 885 254 891 998
rect 845 146 891 254
rect 1737 998 1783 1014
rect 1737 254 1743 998
rect 1777 254 1783 998
rect 1737 238 1783 254
rect 0 94 2628 118
rect 0 60 60 94
rect 2568 60 2628 94
rect 0 36 2628 60
<< labels >>
rlabel metal1 1737 238 1783 1014 0 d
port 1 nsew
rlabel metal1 914 1068 1714 1114 0 g
port 2 nsew
rlabel metal1 845 146 891 198 0 s
port 3 nsew
rlabel metal1 0 36 2628 118 0 b
port 4 nsew
<< properties >>
string FIXED_BBOX 0 0 2628 1160
<< end >>
