magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect -6 -36 306 836
<< pmoslvt >>
rect 100 0 200 800
<< pdiff >>
rect 31 788 100 800
rect 31 12 43 788
rect 77 12 100 788
rect 31 0 100 12
rect 200 788 269 800
rect 200 12 223 788
rect 257 12 269 788
rect 200 0 269 12
<< pdiffc >>
rect 43 12 77 788
rect 223 12 257 788
<< poly >>
rect 100 881 200 897
rect 100 847 133 881
rect 167 847 200 881
rect 100 800 200 847
rect 100 -26 200 0
<< polycont >>
rect 133 847 167 881
<< locali >>
rect 133 881 167 897
rect 133 831 167 847
rect 43 788 77 804
rect 43 -4 77 12
rect 223 788 257 804
rect 223 -4 257 12
<< viali >>
rect 133 847 167 881
rect 43 754 77 788
rect 43 680 77 714
rect 43 606 77 640
rect 43 531 77 565
rect 43 457 77 491
rect 43 383 77 417
rect 43 309 77 343
rect 43 235 77 269
rect 43 160 77 194
rect 43 86 77 120
rect 43 12 77 46
rect 223 754 257 788
rect 223 680 257 714
rect 223 606 257 640
rect 223 531 257 565
rect 223 457 257 491
rect 223 383 257 417
rect 223 309 257 343
rect 223 235 257 269
rect 223 160 257 194
rect 223 86 257 120
rect 223 12 257 46
<< metal1 >>
rect 30 788 90 900
rect 30 754 43 788
rect 77 754 90 788
rect 30 714 90 754
rect 30 680 43 714
rect 77 680 90 714
rect 30 640 90 680
rect 30 606 43 640
rect 77 606 90 640
rect 30 565 90 606
rect 30 531 43 565
rect 77 531 90 565
rect 30 491 90 531
rect 30 457 43 491
rect 77 457 90 491
rect 30 417 90 457
rect 30 383 43 417
rect 77 383 90 417
rect 30 343 90 383
rect 30 309 43 343
rect 77 309 90 343
rect 30 269 90 309
rect 30 235 43 269
rect 77 235 90 269
rect 30 194 90 235
rect 30 160 43 194
rect 77 160 90 194
rect 30 120 90 160
rect 30 86 43 120
rect 77 86 90 120
rect 30 46 90 86
rect 30 12 43 46
rect 77 12 90 46
rect 30 -100 90 12
rect 120 881 180 900
rect 120 847 133 881
rect 167 847 180 881
rect 120 -100 180 847
rect 210 788 270 900
rect 210 754 223 788
rect 257 754 270 788
rect 210 714 270 754
rect 210 680 223 714
rect 257 680 270 714
rect 210 640 270 680
rect 210 606 223 640
rect 257 606 270 640
rect 210 565 270 606
rect 210 531 223 565
rect 257 531 270 565
rect 210 491 270 531
rect 210 457 223 491
rect 257 457 270 491
rect 210 417 270 457
rect 210 383 223 417
rect 257 383 270 417
rect 210 343 270 383
rect 210 309 223 343
rect 257 309 270 343
rect 210 269 270 309
rect 210 235 223 269
rect 257 235 270 269
rect 210 194 270 235
rect 210 160 223 194
rect 257 160 270 194
rect 210 120 270 160
rect 210 86 223 120
rect 257 86 270 120
rect 210 46 270 86
rect 210 12 223 46
rect 257 12 270 46
rect 210 -100 270 12
<< properties >>
string device sky130_fd_pr__pfet_01v8_lvt
string FIXED_BBOX 0 -100 300 900
string generator leaf/draw/plvt_w4.tcl
string kind pmos
string l 0.500
string pins_top S {0.150 4.200 0.450 4.500} G {0.600 4.200 0.900 4.500} D {1.050 4.200 1.350 4.500}
string pins S {0.150 -0.500 0.450 -0.200} G {0.600 -0.500 0.900 -0.200} D {1.050 -0.500 1.350 -0.200}
string pitch 1.500 5.000
string w 4.000
<< end >>
