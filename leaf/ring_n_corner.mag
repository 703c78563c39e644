magic
tech sky130A
timestamp 1
<< nwell >>
rect -18 -18 59 59
<< nsubdiff >>
rect 0 29 41 41
rect 0 12 12 29
rect 29 12 41 29
rect 0 0 41 12
<< nsubdiffcont >>
rect 12 12 29 29
<< locali >>
rect 0 29 41 41
rect 0 12 12 29
rect 29 12 41 29
rect 0 0 41 12
<< viali >>
rect 12 12 29 29
<< metal1 >>
rect 0 29 41 41
rect 0 12 12 29
rect 29 12 41 29
rect 0 0 41 12
<< properties >>
string FIXED_BBOX 0 0 41 41
string generator leaf/draw/ring_n_corner.tcl
string kind ring
string pitch 0.410 0.410
string shape corner
string supply VDD
string tap ntap
<< end >>
