magic
tech sky130A
timestamp 1
<< metal3 >>
rect -14 -14 1014 1014
<< mimcap >>
rect 0 600 1000 1000
rect 0 400 400 600
rect 600 400 1000 600
rect 0 0 1000 400
<< mimcapcontact >>
rect 400 400 600 600
<< metal4 >>
rect 390 600 610 610
rect 390 400 400 600
rect 600 400 610 600
rect 390 390 610 400
<< properties >>
string device sky130_fd_pr__cap_mim_m3_1
string FIXED_BBOX -74 -14 1074 1014
string generator leaf/draw/mim_u.tcl
string kind cap
string l 10.000
string pins T {3.900 3.900 6.100 6.100} B {4.500 -0.140 5.500 0.160}
string pitch 11.480 10.280
string w 10.000
<< end >>
