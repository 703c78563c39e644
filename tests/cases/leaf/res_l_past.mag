magic
tech sky130A
magscale 1 2
timestamp 1
<< xpolycontact >>
rect 65 1968 135 2400
rect 65 -432 135 0
<< xpolyres >>
rect 65 0 135 1968
<< viali >>
rect 83 2354 117 2388
rect 83 2279 117 2313
rect 83 2204 117 2238
rect 83 2130 117 2164
rect 83 2055 117 2089
rect 83 1980 117 2014
rect 83 -46 117 -12
rect 83 -121 117 -87
rect 83 -196 117 -162
rect 83 -270 117 -236
rect 83 -345 117 -311
rect 83 -420 117 -386
<< metal1 >>
rect 65 2388 135 2460
rect 65 2354 83 2388
rect 117 2354 135 2388
rect 65 2313 135 2354
rect 65 2279 83 2313
rect 117 2279 135 2313
rect 65 2238 135 2279
rect 65 2204 83 2238
rect 117 2204 135 2238
rect 65 2164 135 2204
rect 65 2130 83 2164
rect 117 2130 135 2164
rect 65 2089 135 2130
rect 65 2055 83 2089
rect 117 2055 135 2089
rect 65 2014 135 2055
rect 65 1980 83 2014
rect 117 1980 135 2014
rect 65 1968 135 1980
rect 65 -12 135 0
rect 65 -46 83 -12
rect 117 -46 135 -12
rect 65 -87 135 -46
rect 65 -121 83 -87
rect 117 -121 135 -87
rect 65 -162 135 -121
rect 65 -196 83 -162
rect 117 -196 135 -162
rect 65 -236 135 -196
rect 65 -270 83 -236
rect 117 -270 135 -236
rect 65 -311 135 -270
rect 65 -345 83 -311
rect 117 -345 135 -311
rect 65 -386 135 -345
rect 65 -420 83 -386
rect 117 -420 135 -386
rect 65 -492 135 -420
<< properties >>
string device sky130_fd_pr__res_xhigh_po_0p35
string FIXED_BBOX 0 -492 200 2460
string generator leaf/draw/rxh_u.tcl
string kind res
string l 9.995
string pins M {0.325 -2.460 0.675 -2.160} P {0.325 12.000 0.675 12.300}
string pitch 1.000 14.760
string w 0.350
<< end >>
