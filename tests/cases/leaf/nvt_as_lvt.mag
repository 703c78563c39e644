magic
tech sky130A
magscale 1 2
timestamp 1
<< nnmos >>
rect 100 0 200 200
<< mvndiff >>
rect 31 188 100 200
rect 31 12 43 188
rect 77 12 100 188
rect 31 0 100 12
rect 200 188 269 200
rect 200 12 223 188
rect 257 12 269 188
rect 200 0 269 12
<< mvndiffc >>
rect 43 12 77 188
rect 223 12 257 188
<< poly >>
rect 100 281 200 297
rect 100 247 133 281
rect 167 247 200 281
rect 100 200 200 247
rect 100 -26 200 0
<< polycont >>
rect 133 247 167 281
<< locali >>
rect 133 281 167 297
rect 133 231 167 247
rect 43 188 77 204
rect 43 -4 77 12
rect 223 188 257 204
rect 223 -4 257 12
<< viali >>
rect 133 247 167 281
rect 43 154 77 188
rect 43 12 77 46
rect 223 154 257 188
rect 223 12 257 46
<< metal1 >>
rect 30 188 90 300
rect 30 154 43 188
rect 77 154 90 188
rect 30 46 90 154
rect 30 12 43 46
rect 77 12 90 46
rect 30 -100 90 12
rect 120 281 180 300
rect 120 247 133 281
rect 167 247 180 281
rect 120 -100 180 247
rect 210 188 270 300
rect 210 154 223 188
rect 257 154 270 188
rect 210 46 270 154
rect 210 12 223 46
rect 257 12 270 46
rect 210 -100 270 12
<< properties >>
string device sky130_fd_pr__nfet_01v8_lvt
string FIXED_BBOX 0 -100 300 300
string generator leaf/draw/nnvt_u.tcl
string kind nmos
string l 0.500
string pins_top S {0.150 1.200 0.450 1.500} G {0.600 1.200 0.900 1.500} D {1.050 1.200 1.350 1.500}
string pins S {0.150 -0.500 0.450 -0.200} G {0.600 -0.500 0.900 -0.200} D {1.050 -0.500 1.350 -0.200}
string pitch 1.500 2.000
string w 1.000
<< end >>
