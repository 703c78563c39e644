magic
tech sky130A
magscale 1 2
timestamp 1
<< nmoslvt >>
rect 100 0 900 200
<< ndiff >>
rect 31 188 100 200
rect 31 12 43 188
rect 77 12 100 188
rect 31 0 100 12
rect 900 188 969 200
rect 900 12 923 188
rect 957 12 969 188
rect 900 0 969 12
<< ndiffc >>
rect 43 12 77 188
rect 923 12 957 188
<< poly >>
rect 100 281 900 297
rect 100 247 483 281
rect 517 247 900 281
rect 100 200 900 247
rect 100 -26 900 0
<< polycont >>
rect 483 247 517 281
<< locali >>
rect 483 281 517 297
rect 483 231 517 247
rect 43 188 77 204
rect 43 -4 77 12
rect 923 188 957 204
rect 923 -4 957 12
<< viali >>
rect 483 247 517 281
rect 43 154 77 188
rect 43 12 77 46
rect 923 154 957 188
rect 923 12 957 46
<< metal1 >>
rect 30 188 90 300
rect 30 154 43 188
rect 77 154 90 188
rect 30 46 90 154
rect 30 12 43 46
rect 77 12 90 46
rect 30 -100 90 12
rect 470 281 530 300
rect 470 247 483 281
rect 517 247 530 281
rect 470 -100 530 247
rect 910 188 970 300
rect 910 154 923 188
rect 957 154 970 188
rect 910 46 970 154
rect 910 12 923 46
rect 957 12 970 46
rect 910 -100 970 12
<< properties >>
string device sky130_fd_pr__nfet_01v8_lvt
string FIXED_BBOX 0 -100 1000 300
string generator leaf/draw/nlvt_l4.tcl
string kind nmos
string l 4.005
string pins_top S {0.150 1.200 0.450 1.500} G {2.350 1.200 2.650 1.500} D {4.550 1.200 4.850 1.500}
string pins S {0.150 -0.500 0.450 -0.200} G {2.350 -0.500 2.650 -0.200} D {4.550 -0.500 4.850 -0.200}
string pitch 5.000 2.000
string w 1.000
<< end >>
