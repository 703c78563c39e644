magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect -43 -43 243 125
<< nsubdiff >>
rect 0 58 200 82
rect 0 24 83 58
rect 117 24 200 58
rect 0 0 200 24
<< nsubdiffcont >>
rect 83 24 117 58
<< locali >>
rect 0 58 200 82
rect 0 24 83 58
rect 117 24 200 58
rect 0 0 200 24
<< viali >>
rect 83 24 117 58
<< metal1 >>
rect 0 58 200 82
rect 0 24 83 58
rect 117 24 200 58
rect 0 0 200 24
<< properties >>
string FIXED_BBOX 0 0 200 82
string generator leaf/draw/ring_n_side.tcl
string kind ring
string pitch 1.000 0.410
string shape side
string supply VDD
string tap ntap
<< end >>
