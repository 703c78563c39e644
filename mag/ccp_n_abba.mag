magic
tech sky130A
magscale 1 2
timestamp 1
<< metal1 >>
rect 30 1252 90 1262
rect 30 1200 34 1252
rect 86 1200 90 1252
rect 30 788 90 1200
rect 120 1252 180 1262
rect 120 1200 124 1252
rect 176 1200 180 1252
rect 120 788 180 1200
rect 210 1252 270 1262
rect 210 1200 214 1252
rect 266 1200 270 1252
rect 210 788 270 1200
rect 1530 1252 1590 1262
rect 1530 1200 1534 1252
rect 1586 1200 1590 1252
rect 330 1156 390 1166
rect 330 1104 334 1156
rect 386 1104 390 1156
rect 330 788 390 1104
rect 1230 1156 1290 1166
rect 1230 1104 1234 1156
rect 1286 1104 1290 1156
rect 420 1060 480 1070
rect 420 1008 424 1060
rect 476 1008 480 1060
rect 420 788 480 1008
rect 510 964 570 974
rect 510 912 514 964
rect 566 912 570 964
rect 510 788 570 912
rect 1230 788 1290 1104
rect 1320 1060 1380 1070
rect 1320 1008 1324 1060
rect 1376 1008 1380 1060
rect 1320 788 1380 1008
rect 1410 964 1470 974
rect 1410 912 1414 964
rect 1466 912 1470 964
rect 1410 788 1470 912
rect 1530 788 1590 1200
rect 1620 1252 1680 1262
rect 1620 1200 1624 1252
rect 1676 1200 1680 1252
rect 1620 788 1680 1200
rect 1710 1252 1770 1262
rect 1710 1200 1714 1252
rect 1766 1200 1770 1252
rect 1710 788 1770 1200
rect 30 96 90 508
rect 30 44 34 96
rect 86 44 90 96
rect 30 34 90 44
rect 120 96 180 508
rect 120 44 124 96
rect 176 44 180 96
rect 120 34 180 44
rect 210 96 270 508
rect 630 192 690 508
rect 720 288 780 508
rect 810 384 870 508
rect 810 332 814 384
rect 866 332 870 384
rect 810 322 870 332
rect 720 236 724 288
rect 776 236 780 288
rect 720 226 780 236
rect 630 140 634 192
rect 686 140 690 192
rect 630 130 690 140
rect 930 192 990 508
rect 1020 288 1080 508
rect 1110 384 1170 508
rect 1110 332 1114 384
rect 1166 332 1170 384
rect 1110 322 1170 332
rect 1020 236 1024 288
rect 1076 236 1080 288
rect 1020 226 1080 236
rect 930 140 934 192
rect 986 140 990 192
rect 930 130 990 140
rect 210 44 214 96
rect 266 44 270 96
rect 210 34 270 44
rect 1530 96 1590 508
rect 1530 44 1534 96
rect 1586 44 1590 96
rect 1530 34 1590 44
rect 1620 96 1680 508
rect 1620 44 1624 96
rect 1676 44 1680 96
rect 1620 34 1680 44
rect 1710 96 1770 508
rect 1710 44 1714 96
rect 1766 44 1770 96
rect 1710 34 1770 44
<< via1 >>
rect -207 1200 -155 1252
rect 34 1200 86 1252
rect 124 1200 176 1252
rect 214 1200 266 1252
rect 1534 1200 1586 1252
rect 334 1104 386 1156
rect 1234 1104 1286 1156
rect 424 1008 476 1060
rect 514 912 566 964
rect 1324 1008 1376 1060
rect 1414 912 1466 964
rect 1624 1200 1676 1252
rect 1714 1200 1766 1252
rect -207 44 -155 96
rect 34 44 86 96
rect 124 44 176 96
rect 814 332 866 384
rect 724 236 776 288
rect 634 140 686 192
rect 1114 332 1166 384
rect 1024 236 1076 288
rect 934 140 986 192
rect 214 44 266 96
rect 1534 44 1586 96
rect 1624 44 1676 96
rect 1714 44 1766 96
<< metal2 >>
rect -222 1252 1920 1256
rect -222 1200 -207 1252
rect -155 1200 34 1252
rect 86 1200 124 1252
rect 176 1200 214 1252
rect 266 1200 1534 1252
rect 1586 1200 1624 1252
rect 1676 1200 1714 1252
rect 1766 1200 1920 1252
rect -222 1196 1920 1200
rect 0 1158 1920 1160
rect 0 1156 1852 1158
rect 0 1104 334 1156
rect 386 1104 1234 1156
rect 1286 1104 1852 1156
rect 0 1102 1852 1104
rect 1908 1102 1920 1158
rect 0 1100 1920 1102
rect -222 1060 1920 1064
rect -222 1008 424 1060
rect 476 1008 1324 1060
rect 1376 1008 1920 1060
rect -222 1004 1920 1008
rect -222 964 1920 968
rect -222 912 514 964
rect 566 912 1414 964
rect 1466 912 1920 964
rect -222 908 1920 912
rect -222 384 1920 388
rect -222 332 814 384
rect 866 332 1114 384
rect 1166 332 1920 384
rect -222 328 1920 332
rect -222 288 1920 292
rect -222 236 724 288
rect 776 236 1024 288
rect 1076 236 1920 288
rect -222 232 1920 236
rect -222 194 1920 196
rect -222 192 1852 194
rect -222 140 634 192
rect 686 140 934 192
rect 986 140 1852 192
rect -222 138 1852 140
rect 1908 138 1920 194
rect -222 136 1920 138
rect -222 96 1920 100
rect -222 44 -207 96
rect -155 44 34 96
rect 86 44 124 96
rect 176 44 214 96
rect 266 44 1534 96
rect 1586 44 1624 96
rect 1676 44 1714 96
rect 1766 44 1920 96
rect -222 40 1920 44
<< via2 >>
rect 1852 1102 1908 1158
rect 1852 138 1908 194
<< metal3 >>
rect 1840 1158 1920 1170
rect 1840 1102 1852 1158
rect 1908 1102 1920 1158
rect 1840 194 1920 1102
rect 1840 138 1852 194
rect 1908 138 1920 194
rect 1840 126 1920 138
use nlvt_u  nlvt_u_0
timestamp 1
transform 1 0 0 0 1 548
box 30 -100 270 300
use nlvt_u  nlvt_u_1
timestamp 1
transform 1 0 300 0 1 548
box 30 -100 270 300
use nlvt_u  nlvt_u_2
timestamp 1
transform 1 0 600 0 1 548
box 30 -100 270 300
use nlvt_u  nlvt_u_3
timestamp 1
transform 1 0 900 0 1 548
box 30 -100 270 300
use nlvt_u  nlvt_u_4
timestamp 1
transform 1 0 1200 0 1 548
box 30 -100 270 300
use nlvt_u  nlvt_u_5
timestamp 1
transform 1 0 1500 0 1 548
box 30 -100 270 300
use ring_p_corner  ring_p_corner_0
timestamp 1
transform 1 0 -222 0 1 -234
box 0 0 82 82
use ring_p_corner  ring_p_corner_1
timestamp 1
transform 1 0 -222 0 1 1448
box 0 0 82 82
use ring_p_corner  ring_p_corner_2
timestamp 1
transform 1 0 2060 0 1 -234
box 0 0 82 82
use ring_p_corner  ring_p_corner_3
timestamp 1
transform 1 0 2060 0 1 1448
box 0 0 82 82
use ring_p_side  ring_p_side_0
timestamp 1
transform 1 0 -140 0 1 -234
box 0 0 200 82
use ring_p_side  ring_p_side_1
timestamp 1
transform 1 0 -140 0 1 1448
box 0 0 200 82
use ring_p_side  ring_p_side_2
timestamp 1
transform 1 0 60 0 1 -234
box 0 0 200 82
use ring_p_side  ring_p_side_3
timestamp 1
transform 1 0 60 0 1 1448
box 0 0 200 82
use ring_p_side  ring_p_side_4
timestamp 1
transform 1 0 260 0 1 -234
box 0 0 200 82
use ring_p_side  ring_p_side_5
timestamp 1
transform 1 0 260 0 1 1448
box 0 0 200 82
use ring_p_side  ring_p_side_6
timestamp 1
transform 1 0 460 0 1 -234
box 0 0 200 82
use ring_p_side  ring_p_side_7
timestamp 1
transform 1 0 460 0 1 1448
box 0 0 200 82
use ring_p_side  ring_p_side_8
timestamp 1
transform 1 0 660 0 1 -234
box 0 0 200 82
use ring_p_side  ring_p_side_9
timestamp 1
transform 1 0 660 0 1 1448
box 0 0 200 82
use ring_p_side  ring_p_side_10
timestamp 1
transform 1 0 860 0 1 -234
box 0 0 200 82
use ring_p_side  ring_p_side_11
timestamp 1
transform 1 0 860 0 1 1448
box 0 0 200 82
use ring_p_side  ring_p_side_12
timestamp 1
transform 1 0 1060 0 1 -234
box 0 0 200 82
use ring_p_side  ring_p_side_13
timestamp 1
transform 1 0 1060 0 1 1448
box 0 0 200 82
use ring_p_side  ring_p_side_14
timestamp 1
transform 1 0 1260 0 1 -234
box 0 0 200 82
use ring_p_side  ring_p_side_15
timestamp 1
transform 1 0 1260 0 1 1448
box 0 0 200 82
use ring_p_side  ring_p_side_16
timestamp 1
transform 1 0 1460 0 1 -234
box 0 0 200 82
use ring_p_side  ring_p_side_17
timestamp 1
transform 1 0 1460 0 1 1448
box 0 0 200 82
use ring_p_side  ring_p_side_18
timestamp 1
transform 1 0 1660 0 1 -234
box 0 0 200 82
use ring_p_side  ring_p_side_19
timestamp 1
transform 1 0 1660 0 1 1448
box 0 0 200 82
use ring_p_side  ring_p_side_20
timestamp 1
transform 1 0 1860 0 1 -234
box 0 0 200 82
use ring_p_side  ring_p_side_21
timestamp 1
transform 1 0 1860 0 1 1448
box 0 0 200 82
use ring_p_side  ring_p_side_22
timestamp 1
transform 0 1 -222 -1 0 48
box 0 0 200 82
use ring_p_side  ring_p_side_23
timestamp 1
transform 0 1 2060 -1 0 48
box 0 0 200 82
use ring_p_side  ring_p_side_24
timestamp 1
transform 0 1 -222 -1 0 248
box 0 0 200 82
use ring_p_side  ring_p_side_25
timestamp 1
transform 0 1 2060 -1 0 248
box 0 0 200 82
use ring_p_side  ring_p_side_26
timestamp 1
transform 0 1 -222 -1 0 448
box 0 0 200 82
use ring_p_side  ring_p_side_27
timestamp 1
transform 0 1 2060 -1 0 448
box 0 0 200 82
use ring_p_side  ring_p_side_28
timestamp 1
transform 0 1 -222 -1 0 648
box 0 0 200 82
use ring_p_side  ring_p_side_29
timestamp 1
transform 0 1 2060 -1 0 648
box 0 0 200 82
use ring_p_side  ring_p_side_30
timestamp 1
transform 0 1 -222 -1 0 848
box 0 0 200 82
use ring_p_side  ring_p_side_31
timestamp 1
transform 0 1 2060 -1 0 848
box 0 0 200 82
use ring_p_side  ring_p_side_32
timestamp 1
transform 0 1 -222 -1 0 1048
box 0 0 200 82
use ring_p_side  ring_p_side_33
timestamp 1
transform 0 1 2060 -1 0 1048
box 0 0 200 82
use ring_p_side  ring_p_side_34
timestamp 1
transform 0 1 -222 -1 0 1248
box 0 0 200 82
use ring_p_side  ring_p_side_35
timestamp 1
transform 0 1 2060 -1 0 1248
box 0 0 200 82
use ring_p_side  ring_p_side_36
timestamp 1
transform 0 1 -222 -1 0 1448
box 0 0 200 82
use ring_p_side  ring_p_side_37
timestamp 1
transform 0 1 2060 -1 0 1448
box 0 0 200 82
<< labels >>
rlabel metal2 -222 908 -162 968 0 DA
port 1 nsew
rlabel metal2 -222 328 -162 388 0 DB
port 2 nsew
rlabel metal2 -222 1004 -162 1064 0 GA
port 3 nsew
rlabel metal2 -222 232 -162 292 0 GB
port 4 nsew
rlabel metal2 -222 136 -162 196 0 S
port 5 nsew
rlabel metal2 -222 40 -162 100 0 VSS
port 6 nsew
<< properties >>
string generator tiles/build.tcl from cells/ccp_n_abba.tcl
<< end >>
