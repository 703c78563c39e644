magic
tech sky130A
magscale 1 2
timestamp 1
<< metal1 >>
rect 330 1252 390 1262
rect 330 1200 334 1252
rect 386 1200 390 1252
rect 30 1156 90 1166
rect 30 1104 34 1156
rect 86 1104 90 1156
rect 30 788 90 1104
rect 120 1156 180 1166
rect 120 1104 124 1156
rect 176 1104 180 1156
rect 120 788 180 1104
rect 210 1156 270 1166
rect 210 1104 214 1156
rect 266 1104 270 1156
rect 210 788 270 1104
rect 330 788 390 1200
rect 1230 1252 1290 1262
rect 1230 1200 1234 1252
rect 1286 1200 1290 1252
rect 420 1060 480 1070
rect 420 1008 424 1060
rect 476 1008 480 1060
rect 420 788 480 1008
rect 510 964 570 974
rect 510 912 514 964
rect 566 912 570 964
rect 510 788 570 912
rect 1230 788 1290 1200
rect 1530 1156 1590 1166
rect 1530 1104 1534 1156
rect 1586 1104 1590 1156
rect 1320 1060 1380 1070
rect 1320 1008 1324 1060
rect 1376 1008 1380 1060
rect 1320 788 1380 1008
rect 1410 964 1470 974
rect 1410 912 1414 964
rect 1466 912 1470 964
rect 1410 788 1470 912
rect 1530 788 1590 1104
rect 1620 1156 1680 1166
rect 1620 1104 1624 1156
rect 1676 1104 1680 1156
rect 1620 788 1680 1104
rect 1710 1156 1770 1166
rect 1710 1104 1714 1156
rect 1766 1104 1770 1156
rect 1710 788 1770 1104
rect 30 192 90 508
rect 30 140 34 192
rect 86 140 90 192
rect 30 130 90 140
rect 120 192 180 508
rect 120 140 124 192
rect 176 140 180 192
rect 120 130 180 140
rect 210 192 270 508
rect 210 140 214 192
rect 266 140 270 192
rect 210 130 270 140
rect 630 96 690 508
rect 720 288 780 508
rect 810 384 870 508
rect 810 332 814 384
rect 866 332 870 384
rect 810 322 870 332
rect 720 236 724 288
rect 776 236 780 288
rect 720 226 780 236
rect 630 44 634 96
rect 686 44 690 96
rect 630 34 690 44
rect 930 96 990 508
rect 1020 288 1080 508
rect 1110 384 1170 508
rect 1110 332 1114 384
rect 1166 332 1170 384
rect 1110 322 1170 332
rect 1020 236 1024 288
rect 1076 236 1080 288
rect 1020 226 1080 236
rect 1530 192 1590 508
rect 1530 140 1534 192
rect 1586 140 1590 192
rect 1530 130 1590 140
rect 1620 192 1680 508
rect 1620 140 1624 192
rect 1676 140 1680 192
rect 1620 130 1680 140
rect 1710 192 1770 508
rect 1710 140 1714 192
rect 1766 140 1770 192
rect 1710 130 1770 140
rect 930 44 934 96
rect 986 44 990 96
rect 930 34 990 44
<< via1 >>
rect 334 1200 386 1252
rect -387 1104 -335 1156
rect 34 1104 86 1156
rect 124 1104 176 1156
rect 214 1104 266 1156
rect 1234 1200 1286 1252
rect 424 1008 476 1060
rect 514 912 566 964
rect 1534 1104 1586 1156
rect 1324 1008 1376 1060
rect 1414 912 1466 964
rect 1624 1104 1676 1156
rect 1714 1104 1766 1156
rect -387 140 -335 192
rect 34 140 86 192
rect 124 140 176 192
rect 214 140 266 192
rect 814 332 866 384
rect 724 236 776 288
rect 634 44 686 96
rect 1114 332 1166 384
rect 1024 236 1076 288
rect 1534 140 1586 192
rect 1624 140 1676 192
rect 1714 140 1766 192
rect 934 44 986 96
<< metal2 >>
rect -160 1254 1920 1256
rect -160 1198 -108 1254
rect -52 1252 1852 1254
rect -52 1200 334 1252
rect 386 1200 1234 1252
rect 1286 1200 1852 1252
rect -52 1198 1852 1200
rect 1908 1198 1920 1254
rect -160 1196 1920 1198
rect -402 1156 1920 1160
rect -402 1104 -387 1156
rect -335 1104 34 1156
rect 86 1104 124 1156
rect 176 1104 214 1156
rect 266 1104 1534 1156
rect 1586 1104 1624 1156
rect 1676 1104 1714 1156
rect 1766 1104 1920 1156
rect -402 1100 1920 1104
rect -402 1060 1920 1064
rect -402 1008 424 1060
rect 476 1008 1324 1060
rect 1376 1008 1920 1060
rect -402 1004 1920 1008
rect -402 964 1920 968
rect -402 912 514 964
rect 566 912 1414 964
rect 1466 912 1920 964
rect -402 908 1920 912
rect -402 676 -40 678
rect -402 620 -108 676
rect -52 620 -40 676
rect -402 618 -40 620
rect -402 384 1920 388
rect -402 332 814 384
rect 866 332 1114 384
rect 1166 332 1920 384
rect -402 328 1920 332
rect -402 288 1920 292
rect -402 236 724 288
rect 776 236 1024 288
rect 1076 236 1920 288
rect -402 232 1920 236
rect -402 192 1920 196
rect -402 140 -387 192
rect -335 140 34 192
rect 86 140 124 192
rect 176 140 214 192
rect 266 140 1534 192
rect 1586 140 1624 192
rect 1676 140 1714 192
rect 1766 140 1920 192
rect -402 136 1920 140
rect -160 98 1920 100
rect -160 42 -108 98
rect -52 96 1852 98
rect -52 44 634 96
rect 686 44 934 96
rect 986 44 1852 96
rect -52 42 1852 44
rect 1908 42 1920 98
rect -160 40 1920 42
<< via2 >>
rect -108 1198 -52 1254
rect 1852 1198 1908 1254
rect -108 620 -52 676
rect -108 42 -52 98
rect 1852 42 1908 98
<< metal3 >>
rect -120 1254 -40 1266
rect -120 1198 -108 1254
rect -52 1198 -40 1254
rect -120 676 -40 1198
rect -120 620 -108 676
rect -52 620 -40 676
rect -120 98 -40 620
rect -120 42 -108 98
rect -52 42 -40 98
rect -120 30 -40 42
rect 1840 1254 1920 1266
rect 1840 1198 1852 1254
rect 1908 1198 1920 1254
rect 1840 98 1920 1198
rect 1840 42 1852 98
rect 1908 42 1920 98
rect 1840 30 1920 42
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
transform 1 0 -402 0 1 -234
box 0 0 82 82
use ring_p_corner  ring_p_corner_1
timestamp 1
transform 1 0 -402 0 1 1448
box 0 0 82 82
use ring_p_corner  ring_p_corner_2
timestamp 1
transform 1 0 2080 0 1 -234
box 0 0 82 82
use ring_p_corner  ring_p_corner_3
timestamp 1
transform 1 0 2080 0 1 1448
box 0 0 82 82
use ring_p_side  ring_p_side_0
timestamp 1
transform 1 0 -320 0 1 -234
box 0 0 200 82
use ring_p_side  ring_p_side_1
timestamp 1
transform 1 0 -320 0 1 1448
box 0 0 200 82
use ring_p_side  ring_p_side_2
timestamp 1
transform 1 0 -120 0 1 -234
box 0 0 200 82
use ring_p_side  ring_p_side_3
timestamp 1
transform 1 0 -120 0 1 1448
box 0 0 200 82
use ring_p_side  ring_p_side_4
timestamp 1
transform 1 0 80 0 1 -234
box 0 0 200 82
use ring_p_side  ring_p_side_5
timestamp 1
transform 1 0 80 0 1 1448
box 0 0 200 82
use ring_p_side  ring_p_side_6
timestamp 1
transform 1 0 280 0 1 -234
box 0 0 200 82
use ring_p_side  ring_p_side_7
timestamp 1
transform 1 0 280 0 1 1448
box 0 0 200 82
use ring_p_side  ring_p_side_8
timestamp 1
transform 1 0 480 0 1 -234
box 0 0 200 82
use ring_p_side  ring_p_side_9
timestamp 1
transform 1 0 480 0 1 1448
box 0 0 200 82
use ring_p_side  ring_p_side_10
timestamp 1
transform 1 0 680 0 1 -234
box 0 0 200 82
use ring_p_side  ring_p_side_11
timestamp 1
transform 1 0 680 0 1 1448
box 0 0 200 82
use ring_p_side  ring_p_side_12
timestamp 1
transform 1 0 880 0 1 -234
box 0 0 200 82
use ring_p_side  ring_p_side_13
timestamp 1
transform 1 0 880 0 1 1448
box 0 0 200 82
use ring_p_side  ring_p_side_14
timestamp 1
transform 1 0 1080 0 1 -234
box 0 0 200 82
use ring_p_side  ring_p_side_15
timestamp 1
transform 1 0 1080 0 1 1448
box 0 0 200 82
use ring_p_side  ring_p_side_16
timestamp 1
transform 1 0 1280 0 1 -234
box 0 0 200 82
use ring_p_side  ring_p_side_17
timestamp 1
transform 1 0 1280 0 1 1448
box 0 0 200 82
use ring_p_side  ring_p_side_18
timestamp 1
transform 1 0 1480 0 1 -234
box 0 0 200 82
use ring_p_side  ring_p_side_19
timestamp 1
transform 1 0 1480 0 1 1448
box 0 0 200 82
use ring_p_side  ring_p_side_20
timestamp 1
transform 1 0 1680 0 1 -234
box 0 0 200 82
use ring_p_side  ring_p_side_21
timestamp 1
transform 1 0 1680 0 1 1448
box 0 0 200 82
use ring_p_side  ring_p_side_22
timestamp 1
transform 1 0 1880 0 1 -234
box 0 0 200 82
use ring_p_side  ring_p_side_23
timestamp 1
transform 1 0 1880 0 1 1448
box 0 0 200 82
use ring_p_side  ring_p_side_24
timestamp 1
transform 0 1 -402 -1 0 48
box 0 0 200 82
use ring_p_side  ring_p_side_25
timestamp 1
transform 0 1 2080 -1 0 48
box 0 0 200 82
use ring_p_side  ring_p_side_26
timestamp 1
transform 0 1 -402 -1 0 248
box 0 0 200 82
use ring_p_side  ring_p_side_27
timestamp 1
transform 0 1 2080 -1 0 248
box 0 0 200 82
use ring_p_side  ring_p_side_28
timestamp 1
transform 0 1 -402 -1 0 448
box 0 0 200 82
use ring_p_side  ring_p_side_29
timestamp 1
transform 0 1 2080 -1 0 448
box 0 0 200 82
use ring_p_side  ring_p_side_30
timestamp 1
transform 0 1 -402 -1 0 648
box 0 0 200 82
use ring_p_side  ring_p_side_31
timestamp 1
transform 0 1 2080 -1 0 648
box 0 0 200 82
use ring_p_side  ring_p_side_32
timestamp 1
transform 0 1 -402 -1 0 848
box 0 0 200 82
use ring_p_side  ring_p_side_33
timestamp 1
transform 0 1 2080 -1 0 848
box 0 0 200 82
use ring_p_side  ring_p_side_34
timestamp 1
transform 0 1 -402 -1 0 1048
box 0 0 200 82
use ring_p_side  ring_p_side_35
timestamp 1
transform 0 1 2080 -1 0 1048
box 0 0 200 82
use ring_p_side  ring_p_side_36
timestamp 1
transform 0 1 -402 -1 0 1248
box 0 0 200 82
use ring_p_side  ring_p_side_37
timestamp 1
transform 0 1 2080 -1 0 1248
box 0 0 200 82
use ring_p_side  ring_p_side_38
timestamp 1
transform 0 1 -402 -1 0 1448
box 0 0 200 82
use ring_p_side  ring_p_side_39
timestamp 1
transform 0 1 2080 -1 0 1448
box 0 0 200 82
<< labels >>
rlabel metal2 -402 908 -342 968 0 DA
port 1 nsew
rlabel metal2 -402 328 -342 388 0 DB
port 2 nsew
rlabel metal2 -402 1004 -342 1064 0 GA
port 3 nsew
rlabel metal2 -402 232 -342 292 0 GB
port 4 nsew
rlabel metal2 -402 618 -342 678 0 S
port 5 nsew
rlabel metal2 -402 136 -342 196 0 VSS
port 6 nsew
<< properties >>
string FIXED_BBOX -402 -234 2162 1530
string generator tiles/build.tcl from cells/ccp_n_abba.tcl
<< end >>
