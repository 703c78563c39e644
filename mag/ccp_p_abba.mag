magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect -402 -234 2162 1730
<< metal1 >>
rect 330 1452 390 1462
rect 330 1400 334 1452
rect 386 1400 390 1452
rect 30 1356 90 1366
rect 30 1304 34 1356
rect 86 1304 90 1356
rect 30 988 90 1304
rect 120 1356 180 1366
rect 120 1304 124 1356
rect 176 1304 180 1356
rect 120 988 180 1304
rect 210 1356 270 1366
rect 210 1304 214 1356
rect 266 1304 270 1356
rect 210 988 270 1304
rect 330 988 390 1400
rect 1230 1452 1290 1462
rect 1230 1400 1234 1452
rect 1286 1400 1290 1452
rect 420 1260 480 1270
rect 420 1208 424 1260
rect 476 1208 480 1260
rect 420 988 480 1208
rect 510 1164 570 1174
rect 510 1112 514 1164
rect 566 1112 570 1164
rect 510 988 570 1112
rect 1230 988 1290 1400
rect 1530 1356 1590 1366
rect 1530 1304 1534 1356
rect 1586 1304 1590 1356
rect 1320 1260 1380 1270
rect 1320 1208 1324 1260
rect 1376 1208 1380 1260
rect 1320 988 1380 1208
rect 1410 1164 1470 1174
rect 1410 1112 1414 1164
rect 1466 1112 1470 1164
rect 1410 988 1470 1112
rect 1530 988 1590 1304
rect 1620 1356 1680 1366
rect 1620 1304 1624 1356
rect 1676 1304 1680 1356
rect 1620 988 1680 1304
rect 1710 1356 1770 1366
rect 1710 1304 1714 1356
rect 1766 1304 1770 1356
rect 1710 988 1770 1304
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
rect 334 1400 386 1452
rect -387 1304 -335 1356
rect 34 1304 86 1356
rect 124 1304 176 1356
rect 214 1304 266 1356
rect 1234 1400 1286 1452
rect 424 1208 476 1260
rect 514 1112 566 1164
rect 1534 1304 1586 1356
rect 1324 1208 1376 1260
rect 1414 1112 1466 1164
rect 1624 1304 1676 1356
rect 1714 1304 1766 1356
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
rect -160 1454 1920 1456
rect -160 1398 -108 1454
rect -52 1452 1852 1454
rect -52 1400 334 1452
rect 386 1400 1234 1452
rect 1286 1400 1852 1452
rect -52 1398 1852 1400
rect 1908 1398 1920 1454
rect -160 1396 1920 1398
rect -402 1356 1920 1360
rect -402 1304 -387 1356
rect -335 1304 34 1356
rect 86 1304 124 1356
rect 176 1304 214 1356
rect 266 1304 1534 1356
rect 1586 1304 1624 1356
rect 1676 1304 1714 1356
rect 1766 1304 1920 1356
rect -402 1300 1920 1304
rect -402 1260 1920 1264
rect -402 1208 424 1260
rect 476 1208 1324 1260
rect 1376 1208 1920 1260
rect -402 1204 1920 1208
rect -402 1164 1920 1168
rect -402 1112 514 1164
rect 566 1112 1414 1164
rect 1466 1112 1920 1164
rect -402 1108 1920 1112
rect -402 776 -40 778
rect -402 720 -108 776
rect -52 720 -40 776
rect -402 718 -40 720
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
rect -108 1398 -52 1454
rect 1852 1398 1908 1454
rect -108 720 -52 776
rect -108 42 -52 98
rect 1852 42 1908 98
<< metal3 >>
rect -120 1454 -40 1466
rect -120 1398 -108 1454
rect -52 1398 -40 1454
rect -120 776 -40 1398
rect -120 720 -108 776
rect -52 720 -40 776
rect -120 98 -40 720
rect -120 42 -108 98
rect -52 42 -40 98
rect -120 30 -40 42
rect 1840 1454 1920 1466
rect 1840 1398 1852 1454
rect 1908 1398 1920 1454
rect 1840 98 1920 1398
rect 1840 42 1852 98
rect 1908 42 1920 98
rect 1840 30 1920 42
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
transform 1 0 -402 0 1 -234
box -43 -43 125 125
use ring_n_corner  ring_n_corner_1
timestamp 1
transform 1 0 -402 0 1 1648
box -43 -43 125 125
use ring_n_corner  ring_n_corner_2
timestamp 1
transform 1 0 2080 0 1 -234
box -43 -43 125 125
use ring_n_corner  ring_n_corner_3
timestamp 1
transform 1 0 2080 0 1 1648
box -43 -43 125 125
use ring_n_side  ring_n_side_0
timestamp 1
transform 1 0 -320 0 1 -234
box -43 -43 243 125
use ring_n_side  ring_n_side_1
timestamp 1
transform 1 0 -320 0 1 1648
box -43 -43 243 125
use ring_n_side  ring_n_side_2
timestamp 1
transform 1 0 -120 0 1 -234
box -43 -43 243 125
use ring_n_side  ring_n_side_3
timestamp 1
transform 1 0 -120 0 1 1648
box -43 -43 243 125
use ring_n_side  ring_n_side_4
timestamp 1
transform 1 0 80 0 1 -234
box -43 -43 243 125
use ring_n_side  ring_n_side_5
timestamp 1
transform 1 0 80 0 1 1648
box -43 -43 243 125
use ring_n_side  ring_n_side_6
timestamp 1
transform 1 0 280 0 1 -234
box -43 -43 243 125
use ring_n_side  ring_n_side_7
timestamp 1
transform 1 0 280 0 1 1648
box -43 -43 243 125
use ring_n_side  ring_n_side_8
timestamp 1
transform 1 0 480 0 1 -234
box -43 -43 243 125
use ring_n_side  ring_n_side_9
timestamp 1
transform 1 0 480 0 1 1648
box -43 -43 243 125
use ring_n_side  ring_n_side_10
timestamp 1
transform 1 0 680 0 1 -234
box -43 -43 243 125
use ring_n_side  ring_n_side_11
timestamp 1
transform 1 0 680 0 1 1648
box -43 -43 243 125
use ring_n_side  ring_n_side_12
timestamp 1
transform 1 0 880 0 1 -234
box -43 -43 243 125
use ring_n_side  ring_n_side_13
timestamp 1
transform 1 0 880 0 1 1648
box -43 -43 243 125
use ring_n_side  ring_n_side_14
timestamp 1
transform 1 0 1080 0 1 -234
box -43 -43 243 125
use ring_n_side  ring_n_side_15
timestamp 1
transform 1 0 1080 0 1 1648
box -43 -43 243 125
use ring_n_side  ring_n_side_16
timestamp 1
transform 1 0 1280 0 1 -234
box -43 -43 243 125
use ring_n_side  ring_n_side_17
timestamp 1
transform 1 0 1280 0 1 1648
box -43 -43 243 125
use ring_n_side  ring_n_side_18
timestamp 1
transform 1 0 1480 0 1 -234
box -43 -43 243 125
use ring_n_side  ring_n_side_19
timestamp 1
transform 1 0 1480 0 1 1648
box -43 -43 243 125
use ring_n_side  ring_n_side_20
timestamp 1
transform 1 0 1680 0 1 -234
box -43 -43 243 125
use ring_n_side  ring_n_side_21
timestamp 1
transform 1 0 1680 0 1 1648
box -43 -43 243 125
use ring_n_side  ring_n_side_22
timestamp 1
transform 1 0 1880 0 1 -234
box -43 -43 243 125
use ring_n_side  ring_n_side_23
timestamp 1
transform 1 0 1880 0 1 1648
box -43 -43 243 125
use ring_n_side  ring_n_side_24
timestamp 1
transform 0 1 -402 -1 0 48
box -43 -43 243 125
use ring_n_side  ring_n_side_25
timestamp 1
transform 0 1 2080 -1 0 48
box -43 -43 243 125
use ring_n_side  ring_n_side_26
timestamp 1
transform 0 1 -402 -1 0 248
box -43 -43 243 125
use ring_n_side  ring_n_side_27
timestamp 1
transform 0 1 2080 -1 0 248
box -43 -43 243 125
use ring_n_side  ring_n_side_28
timestamp 1
transform 0 1 -402 -1 0 448
box -43 -43 243 125
use ring_n_side  ring_n_side_29
timestamp 1
transform 0 1 2080 -1 0 448
box -43 -43 243 125
use ring_n_side  ring_n_side_30
timestamp 1
transform 0 1 -402 -1 0 648
box -43 -43 243 125
use ring_n_side  ring_n_side_31
timestamp 1
transform 0 1 2080 -1 0 648
box -43 -43 243 125
use ring_n_side  ring_n_side_32
timestamp 1
transform 0 1 -402 -1 0 848
box -43 -43 243 125
use ring_n_side  ring_n_side_33
timestamp 1
transform 0 1 2080 -1 0 848
box -43 -43 243 125
use ring_n_side  ring_n_side_34
timestamp 1
transform 0 1 -402 -1 0 1048
box -43 -43 243 125
use ring_n_side  ring_n_side_35
timestamp 1
transform 0 1 2080 -1 0 1048
box -43 -43 243 125
use ring_n_side  ring_n_side_36
timestamp 1
transform 0 1 -402 -1 0 1248
box -43 -43 243 125
use ring_n_side  ring_n_side_37
timestamp 1
transform 0 1 2080 -1 0 1248
box -43 -43 243 125
use ring_n_side  ring_n_side_38
timestamp 1
transform 0 1 -402 -1 0 1448
box -43 -43 243 125
use ring_n_side  ring_n_side_39
timestamp 1
transform 0 1 2080 -1 0 1448
box -43 -43 243 125
use ring_n_side  ring_n_side_40
timestamp 1
transform 0 1 -402 -1 0 1648
box -43 -43 243 125
use ring_n_side  ring_n_side_41
timestamp 1
transform 0 1 2080 -1 0 1648
box -43 -43 243 125
<< labels >>
rlabel metal2 -402 1108 -342 1168 0 DA
port 1 nsew
rlabel metal2 -402 328 -342 388 0 DB
port 2 nsew
rlabel metal2 -402 1204 -342 1264 0 GA
port 3 nsew
rlabel metal2 -402 232 -342 292 0 GB
port 4 nsew
rlabel metal2 -402 718 -342 778 0 S
port 5 nsew
rlabel metal2 -402 136 -342 196 0 VDD
port 6 nsew
<< properties >>
string FIXED_BBOX -445 -277 2205 1773
string generator tiles/build.tcl from cells/ccp_p_abba.tcl
<< end >>
