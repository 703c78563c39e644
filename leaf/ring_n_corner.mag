magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect -43 -43 125 125
<< nsubdiff >>
rect 0 58 82 82
rect 0 24 24 58
rect 58 24 82 58
rect 0 0 82 24
<< nsubdiffcont >>
rect 24 24 58 58
<< locali >>
rect 0 58 82 82
rect 0 24 24 58
rect 58 24 82 58
rect 0 0 82 24
<< viali >>
rect 24 24 58 58
<< metal1 >>
rect 0 58 82 82
rect 0 24 24 58
rect 58 24 82 58
rect 0 0 82 24
<< properties >>
string FIXED_BBOX 0 0 82 82
string generator leaf/draw/ring_n_corner.tcl
string kind ring
string pitch 0.410 0.410
string shape corner
string supply VDD
string tap ntap
<< end >>
