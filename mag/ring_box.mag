magic
tech sky130A
magscale 1 2
timestamp 1
<< via1 >>
rect -67 1174 -15 1226
<< metal2 >>
rect -82 1226 0 1230
rect -82 1174 -67 1226
rect -15 1174 0 1226
rect -82 1170 0 1174
use ring_p_corner  ring_p_corner_0
timestamp 1
transform 1 0 -82 0 1 -82
box 0 0 82 82
use ring_p_corner  ring_p_corner_1
timestamp 1
transform 1 0 -82 0 1 2400
box 0 0 82 82
use ring_p_corner  ring_p_corner_2
timestamp 1
transform 1 0 4000 0 1 -82
box 0 0 82 82
use ring_p_corner  ring_p_corner_3
timestamp 1
transform 1 0 4000 0 1 2400
box 0 0 82 82
use ring_p_side  ring_p_side_0
timestamp 1
transform 1 0 0 0 1 -82
box 0 0 200 82
use ring_p_side  ring_p_side_1
timestamp 1
transform 1 0 0 0 1 2400
box 0 0 200 82
use ring_p_side  ring_p_side_2
timestamp 1
transform 1 0 200 0 1 -82
box 0 0 200 82
use ring_p_side  ring_p_side_3
timestamp 1
transform 1 0 200 0 1 2400
box 0 0 200 82
use ring_p_side  ring_p_side_4
timestamp 1
transform 1 0 400 0 1 -82
box 0 0 200 82
use ring_p_side  ring_p_side_5
timestamp 1
transform 1 0 400 0 1 2400
box 0 0 200 82
use ring_p_side  ring_p_side_6
timestamp 1
transform 1 0 600 0 1 -82
box 0 0 200 82
use ring_p_side  ring_p_side_7
timestamp 1
transform 1 0 600 0 1 2400
box 0 0 200 82
use ring_p_side  ring_p_side_8
timestamp 1
transform 1 0 800 0 1 -82
box 0 0 200 82
use ring_p_side  ring_p_side_9
timestamp 1
transform 1 0 800 0 1 2400
box 0 0 200 82
use ring_p_side  ring_p_side_10
timestamp 1
transform 1 0 1000 0 1 -82
box 0 0 200 82
use ring_p_side  ring_p_side_11
timestamp 1
transform 1 0 1000 0 1 2400
box 0 0 200 82
use ring_p_side  ring_p_side_12
timestamp 1
transform 1 0 1200 0 1 -82
box 0 0 200 82
use ring_p_side  ring_p_side_13
timestamp 1
transform 1 0 1200 0 1 2400
box 0 0 200 82
use ring_p_side  ring_p_side_14
timestamp 1
transform 1 0 1400 0 1 -82
box 0 0 200 82
use ring_p_side  ring_p_side_15
timestamp 1
transform 1 0 1400 0 1 2400
box 0 0 200 82
use ring_p_side  ring_p_side_16
timestamp 1
transform 1 0 1600 0 1 -82
box 0 0 200 82
use ring_p_side  ring_p_side_17
timestamp 1
transform 1 0 1600 0 1 2400
box 0 0 200 82
use ring_p_side  ring_p_side_18
timestamp 1
transform 1 0 1800 0 1 -82
box 0 0 200 82
use ring_p_side  ring_p_side_19
timestamp 1
transform 1 0 1800 0 1 2400
box 0 0 200 82
use ring_p_side  ring_p_side_20
timestamp 1
transform 1 0 2000 0 1 -82
box 0 0 200 82
use ring_p_side  ring_p_side_21
timestamp 1
transform 1 0 2000 0 1 2400
box 0 0 200 82
use ring_p_side  ring_p_side_22
timestamp 1
transform 1 0 2200 0 1 -82
box 0 0 200 82
use ring_p_side  ring_p_side_23
timestamp 1
transform 1 0 2200 0 1 2400
box 0 0 200 82
use ring_p_side  ring_p_side_24
timestamp 1
transform 1 0 2400 0 1 -82
box 0 0 200 82
use ring_p_side  ring_p_side_25
timestamp 1
transform 1 0 2400 0 1 2400
box 0 0 200 82
use ring_p_side  ring_p_side_26
timestamp 1
transform 1 0 2600 0 1 -82
box 0 0 200 82
use ring_p_side  ring_p_side_27
timestamp 1
transform 1 0 2600 0 1 2400
box 0 0 200 82
use ring_p_side  ring_p_side_28
timestamp 1
transform 1 0 2800 0 1 -82
box 0 0 200 82
use ring_p_side  ring_p_side_29
timestamp 1
transform 1 0 2800 0 1 2400
box 0 0 200 82
use ring_p_side  ring_p_side_30
timestamp 1
transform 1 0 3000 0 1 -82
box 0 0 200 82
use ring_p_side  ring_p_side_31
timestamp 1
transform 1 0 3000 0 1 2400
box 0 0 200 82
use ring_p_side  ring_p_side_32
timestamp 1
transform 1 0 3200 0 1 -82
box 0 0 200 82
use ring_p_side  ring_p_side_33
timestamp 1
transform 1 0 3200 0 1 2400
box 0 0 200 82
use ring_p_side  ring_p_side_34
timestamp 1
transform 1 0 3400 0 1 -82
box 0 0 200 82
use ring_p_side  ring_p_side_35
timestamp 1
transform 1 0 3400 0 1 2400
box 0 0 200 82
use ring_p_side  ring_p_side_36
timestamp 1
transform 1 0 3600 0 1 -82
box 0 0 200 82
use ring_p_side  ring_p_side_37
timestamp 1
transform 1 0 3600 0 1 2400
box 0 0 200 82
use ring_p_side  ring_p_side_38
timestamp 1
transform 1 0 3800 0 1 -82
box 0 0 200 82
use ring_p_side  ring_p_side_39
timestamp 1
transform 1 0 3800 0 1 2400
box 0 0 200 82
use ring_p_side  ring_p_side_40
timestamp 1
transform 0 1 -82 -1 0 200
box 0 0 200 82
use ring_p_side  ring_p_side_41
timestamp 1
transform 0 1 4000 -1 0 200
box 0 0 200 82
use ring_p_side  ring_p_side_42
timestamp 1
transform 0 1 -82 -1 0 400
box 0 0 200 82
use ring_p_side  ring_p_side_43
timestamp 1
transform 0 1 4000 -1 0 400
box 0 0 200 82
use ring_p_side  ring_p_side_44
timestamp 1
transform 0 1 -82 -1 0 600
box 0 0 200 82
use ring_p_side  ring_p_side_45
timestamp 1
transform 0 1 4000 -1 0 600
box 0 0 200 82
use ring_p_side  ring_p_side_46
timestamp 1
transform 0 1 -82 -1 0 800
box 0 0 200 82
use ring_p_side  ring_p_side_47
timestamp 1
transform 0 1 4000 -1 0 800
box 0 0 200 82
use ring_p_side  ring_p_side_48
timestamp 1
transform 0 1 -82 -1 0 1000
box 0 0 200 82
use ring_p_side  ring_p_side_49
timestamp 1
transform 0 1 4000 -1 0 1000
box 0 0 200 82
use ring_p_side  ring_p_side_50
timestamp 1
transform 0 1 -82 -1 0 1200
box 0 0 200 82
use ring_p_side  ring_p_side_51
timestamp 1
transform 0 1 4000 -1 0 1200
box 0 0 200 82
use ring_p_side  ring_p_side_52
timestamp 1
transform 0 1 -82 -1 0 1400
box 0 0 200 82
use ring_p_side  ring_p_side_53
timestamp 1
transform 0 1 4000 -1 0 1400
box 0 0 200 82
use ring_p_side  ring_p_side_54
timestamp 1
transform 0 1 -82 -1 0 1600
box 0 0 200 82
use ring_p_side  ring_p_side_55
timestamp 1
transform 0 1 4000 -1 0 1600
box 0 0 200 82
use ring_p_side  ring_p_side_56
timestamp 1
transform 0 1 -82 -1 0 1800
box 0 0 200 82
use ring_p_side  ring_p_side_57
timestamp 1
transform 0 1 4000 -1 0 1800
box 0 0 200 82
use ring_p_side  ring_p_side_58
timestamp 1
transform 0 1 -82 -1 0 2000
box 0 0 200 82
use ring_p_side  ring_p_side_59
timestamp 1
transform 0 1 4000 -1 0 2000
box 0 0 200 82
use ring_p_side  ring_p_side_60
timestamp 1
transform 0 1 -82 -1 0 2200
box 0 0 200 82
use ring_p_side  ring_p_side_61
timestamp 1
transform 0 1 4000 -1 0 2200
box 0 0 200 82
use ring_p_side  ring_p_side_62
timestamp 1
transform 0 1 -82 -1 0 2400
box 0 0 200 82
use ring_p_side  ring_p_side_63
timestamp 1
transform 0 1 4000 -1 0 2400
box 0 0 200 82
<< labels >>
rlabel metal2 -82 1170 -22 1230 0 VSS
port 1 nsew
<< properties >>
string FIXED_BBOX -82 -82 4082 2482
string generator tiles/build.tcl from cells/ring_box.tcl
<< end >>
