magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect -222 -234 2142 1730
<< metal1 >>
rect 30 1452 90 1462
rect 30 1400 34 1452
rect 86 1400 90 1452
rect 30 988 90 1400
rect 120 1452 180 1462
rect 120 1400 124 1452
rect 176 1400 180 1452
rect 120 988 180 1400
rect 210 1452 270 1462
rect 210 1400 214 1452
rect 266 1400 270 1452
rect 210 988 270 1400
rect 1530 1452 1590 1462
rect 1530 1400 1534 1452
rect 1586 1400 1590 1452
rect 330 1356 390 1366
rect 330 1304 334 1356
rect 386 1304 390 1356
rect 330 988 390 1304
rect 1230 1356 1290 1366
rect 1230 1304 1234 1356
rect 1286 1304 1290 1356
rect 420 1260 480 1270
rect 420 1208 424 1260
rect 476 1208 480 1260
rect 420 988 480 1208
rect 510 1164 570 1174
rect 510 1112 514 1164
rect 566 1112 570 1164
rect 510 988 570 1112
rect 1230 988 1290 1304
rect 1320 1260 1380 1270
rect 1320 1208 1324 1260
rect 1376 1208 1380 1260
rect 1320 988 1380 1208
rect 1410 1164 1470 1174
rect 1410 1112 1414 1164
rect 1466 1112 1470 1164
rect 1410 988 1470 1112
rect 1530 988 1590 1400
rect 1620 1452 1680 1462
rect 1620 1400 1624 1452
rect 1676 1400 1680 1452
rect 1620 988 1680 1400
rect 1710 1452 1770 1462
rect 1710 1400 1714 1452
rect 1766 1400 1770 1452
rect 1710 988 1770 1400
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
rect -207 1400 -155 1452
rect 34 1400 86 1452
rect 124 1400 176 1452
rect 214 1400 266 1452
rect 1534 1400 1586 1452
rect 334 1304 386 1356
rect 1234 1304 1286 1356
rect 424 1208 476 1260
rect 514 1112 566 1164
rect 1324 1208 1376 1260
rect 1414 1112 1466 1164
rect 1624 1400 1676 1452
rect 1714 1400 1766 1452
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
rect -222 1452 1920 1456
rect -222 1400 -207 1452
rect -155 1400 34 1452
rect 86 1400 124 1452
rect 176 1400 214 1452
rect 266 1400 1534 1452
rect 1586 1400 1624 1452
rect 1676 1400 1714 1452
rect 1766 1400 1920 1452
rect -222 1396 1920 1400
rect 0 1358 1920 1360
rect 0 1356 1852 1358
rect 0 1304 334 1356
rect 386 1304 1234 1356
rect 1286 1304 1852 1356
rect 0 1302 1852 1304
rect 1908 1302 1920 1358
rect 0 1300 1920 1302
rect -222 1260 1920 1264
rect -222 1208 424 1260
rect 476 1208 1324 1260
rect 1376 1208 1920 1260
rect -222 1204 1920 1208
rect -222 1164 1920 1168
rect -222 1112 514 1164
rect 566 1112 1414 1164
rect 1466 1112 1920 1164
rect -222 1108 1920 1112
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
rect 1852 1302 1908 1358
rect 1852 138 1908 194
<< metal3 >>
rect 1840 1358 1920 1370
rect 1840 1302 1852 1358
rect 1908 1302 1920 1358
rect 1840 194 1920 1302
rect 1840 138 1852 194
rect 1908 138 1920 194
rect 1840 126 1920 138
use plvt_u  plvt_u_0
timestamp 1
transform 1 0 0 0 1 548
box -6 -100 306 500
use plvt_u  plvt_u_1
timestamp 1
transform 1 0 300 0 1 548
box -6 -100 306 500
use plvt_u  plvt_u_2
timestamp 1
transform 1 0 600 0 1 548
box -6 -100 306 500
use plvt_u  plvt_u_3
timestamp 1
transform 1 0 900 0 1 548
box -6 -100 306 500
use plvt_u  plvt_u_4
timestamp 1
transform 1 0 1200 0 1 548
box -6 -100 306 500
use plvt_u  plvt_u_5
timestamp 1
transform 1 0 1500 0 1 548
box -6 -100 306 500
use ring_n_corner  ring_n_corner_0
timestamp 1
transform 1 0 -222 0 1 -234
box -36 -36 118 118
use ring_n_corner  ring_n_corner_1
timestamp 1
transform 1 0 -222 0 1 1648
box -36 -36 118 118
use ring_n_corner  ring_n_corner_2
timestamp 1
transform 1 0 2060 0 1 -234
box -36 -36 118 118
use ring_n_corner  ring_n_corner_3
timestamp 1
transform 1 0 2060 0 1 1648
box -36 -36 118 118
use ring_n_side  ring_n_side_0
timestamp 1
transform 1 0 -140 0 1 -234
box -36 -36 236 118
use ring_n_side  ring_n_side_1
timestamp 1
transform 1 0 -140 0 1 1648
box -36 -36 236 118
use ring_n_side  ring_n_side_2
timestamp 1
transform 1 0 60 0 1 -234
box -36 -36 236 118
use ring_n_side  ring_n_side_3
timestamp 1
transform 1 0 60 0 1 1648
box -36 -36 236 118
use ring_n_side  ring_n_side_4
timestamp 1
transform 1 0 260 0 1 -234
box -36 -36 236 118
use ring_n_side  ring_n_side_5
timestamp 1
transform 1 0 260 0 1 1648
box -36 -36 236 118
use ring_n_side  ring_n_side_6
timestamp 1
transform 1 0 460 0 1 -234
box -36 -36 236 118
use ring_n_side  ring_n_side_7
timestamp 1
transform 1 0 460 0 1 1648
box -36 -36 236 118
use ring_n_side  ring_n_side_8
timestamp 1
transform 1 0 660 0 1 -234
box -36 -36 236 118
use ring_n_side  ring_n_side_9
timestamp 1
transform 1 0 660 0 1 1648
box -36 -36 236 118
use ring_n_side  ring_n_side_10
timestamp 1
transform 1 0 860 0 1 -234
box -36 -36 236 118
use ring_n_side  ring_n_side_11
timestamp 1
transform 1 0 860 0 1 1648
box -36 -36 236 118
use ring_n_side  ring_n_side_12
timestamp 1
transform 1 0 1060 0 1 -234
box -36 -36 236 118
use ring_n_side  ring_n_side_13
timestamp 1
transform 1 0 1060 0 1 1648
box -36 -36 236 118
use ring_n_side  ring_n_side_14
timestamp 1
transform 1 0 1260 0 1 -234
box -36 -36 236 118
use ring_n_side  ring_n_side_15
timestamp 1
transform 1 0 1260 0 1 1648
box -36 -36 236 118
use ring_n_side  ring_n_side_16
timestamp 1
transform 1 0 1460 0 1 -234
box -36 -36 236 118
use ring_n_side  ring_n_side_17
timestamp 1
transform 1 0 1460 0 1 1648
box -36 -36 236 118
use ring_n_side  ring_n_side_18
timestamp 1
transform 1 0 1660 0 1 -234
box -36 -36 236 118
use ring_n_side  ring_n_side_19
timestamp 1
transform 1 0 1660 0 1 1648
box -36 -36 236 118
use ring_n_side  ring_n_side_20
timestamp 1
transform 1 0 1860 0 1 -234
box -36 -36 236 118
use ring_n_side  ring_n_side_21
timestamp 1
transform 1 0 1860 0 1 1648
box -36 -36 236 118
use ring_n_side  ring_n_side_22
timestamp 1
transform 0 1 -222 -1 0 48
box -36 -36 236 118
use ring_n_side  ring_n_side_23
timestamp 1
transform 0 1 2060 -1 0 48
box -36 -36 236 118
use ring_n_side  ring_n_side_24
timestamp 1
transform 0 1 -222 -1 0 248
box -36 -36 236 118
use ring_n_side  ring_n_side_25
timestamp 1
transform 0 1 2060 -1 0 248
box -36 -36 236 118
use ring_n_side  ring_n_side_26
timestamp 1
transform 0 1 -222 -1 0 448
box -36 -36 236 118
use ring_n_side  ring_n_side_27
timestamp 1
transform 0 1 2060 -1 0 448
box -36 -36 236 118
use ring_n_side  ring_n_side_28
timestamp 1
transform 0 1 -222 -1 0 648
box -36 -36 236 118
use ring_n_side  ring_n_side_29
timestamp 1
transform 0 1 2060 -1 0 648
box -36 -36 236 118
use ring_n_side  ring_n_side_30
timestamp 1
transform 0 1 -222 -1 0 848
box -36 -36 236 118
use ring_n_side  ring_n_side_31
timestamp 1
transform 0 1 2060 -1 0 848
box -36 -36 236 118
use ring_n_side  ring_n_side_32
timestamp 1
transform 0 1 -222 -1 0 1048
box -36 -36 236 118
use ring_n_side  ring_n_side_33
timestamp 1
transform 0 1 2060 -1 0 1048
box -36 -36 236 118
use ring_n_side  ring_n_side_34
timestamp 1
transform 0 1 -222 -1 0 1248
box -36 -36 236 118
use ring_n_side  ring_n_side_35
timestamp 1
transform 0 1 2060 -1 0 1248
box -36 -36 236 118
use ring_n_side  ring_n_side_36
timestamp 1
transform 0 1 -222 -1 0 1448
box -36 -36 236 118
use ring_n_side  ring_n_side_37
timestamp 1
transform 0 1 2060 -1 0 1448
box -36 -36 236 118
use ring_n_side  ring_n_side_38
timestamp 1
transform 0 1 -222 -1 0 1648
box -36 -36 236 118
use ring_n_side  ring_n_side_39
timestamp 1
transform 0 1 2060 -1 0 1648
box -36 -36 236 118
<< labels >>
rlabel metal2 -222 1108 -162 1168 0 DA
port 1 nsew
rlabel metal2 -222 328 -162 388 0 DB
port 2 nsew
rlabel metal2 -222 1204 -162 1264 0 GA
port 3 nsew
rlabel metal2 -222 232 -162 292 0 GB
port 4 nsew
rlabel metal2 -222 136 -162 196 0 S
port 5 nsew
rlabel metal2 -222 40 -162 100 0 VDD
port 6 nsew
<< properties >>
string generator tiles/build.tcl from cells/ccp_p_abba.tcl
<< end >>
