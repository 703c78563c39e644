magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect -6 -36 306 436
<< pmoslvt >>
rect 100 0 200 400
<< pdiff >>
rect 31 388 100 400
rect 31 12 43 388
rect 77 12 100 388
rect 31 0 100 12
rect 200 388 269 400
rect 200 12 223 388
rect 257 12 269 388
rect 200 0 269 12
<< pdiffc >>
rect 43 12 77 388
rect 223 12 257 388
<< poly >>
rect 100 481 200 497
rect 100 447 133 481
rect 167 447 200 481
rect 100 400 200 447
rect 100 -26 200 0
<< polycont >>
rect 133 447 167 481
<< locali >>
rect 133 481 167 497
rect 133 431 167 447
rect 43 388 77 404
rect 43 -4 77 12
rect 223 388 257 404
rect 223 -4 257 12
<< viali >>
rect 133 447 167 481
rect 43 354 77 388
rect 43 269 77 303
rect 43 183 77 217
rect 43 98 77 132
rect 43 12 77 46
rect 223 354 257 388
rect 223 269 257 303
rect 223 183 257 217
rect 223 98 257 132
rect 223 12 257 46
<< metal1 >>
rect 30 388 90 500
rect 30 354 43 388
rect 77 354 90 388
rect 30 303 90 354
rect 30 269 43 303
rect 77 269 90 303
rect 30 217 90 269
rect 30 183 43 217
rect 77 183 90 217
rect 30 132 90 183
rect 30 98 43 132
rect 77 98 90 132
rect 30 46 90 98
rect 30 12 43 46
rect 77 12 90 46
rect 30 -100 90 12
rect 120 481 180 500
rect 120 447 133 481
rect 167 447 180 481
rect 120 -100 180 447
rect 210 388 270 500
rect 210 354 223 388
rect 257 354 270 388
rect 210 303 270 354
rect 210 269 223 303
rect 257 269 270 303
rect 210 217 270 269
rect 210 183 223 217
rect 257 183 270 217
rect 210 132 270 183
rect 210 98 223 132
rect 257 98 270 132
rect 210 46 270 98
rect 210 12 223 46
rect 257 12 270 46
rect 210 -100 270 12
<< properties >>
string device sky130_fd_pr__pfet_01v8_lvt
string FIXED_BBOX 0 -100 300 500
string generator leaf/draw/plvt_u.tcl
string kind pmos
string l 0.500
string pins_top S {0.150 2.200 0.450 2.500} G {0.600 2.200 0.900 2.500} D {1.050 2.200 1.350 2.500}
string pins S {0.150 -0.500 0.450 -0.200} G {0.600 -0.500 0.900 -0.200} D {1.050 -0.500 1.350 -0.200}
string pitch 1.500 3.000
string w 2.000
<< end >>
