magic
tech sky130A
magscale 1 2
timestamp 1
<< metal1 >>
rect 30 1136 90 1740
rect 30 1084 34 1136
rect 86 1084 90 1136
rect 30 1074 90 1084
rect 120 1136 180 1740
rect 120 1084 124 1136
rect 176 1084 180 1136
rect 120 1074 180 1084
rect 210 1136 270 1740
rect 330 1232 390 1740
rect 420 1328 480 1740
rect 510 1520 570 1740
rect 510 1468 514 1520
rect 566 1468 570 1520
rect 510 1458 570 1468
rect 420 1276 424 1328
rect 476 1276 480 1328
rect 420 1266 480 1276
rect 330 1180 334 1232
rect 386 1180 390 1232
rect 330 1170 390 1180
rect 630 1232 690 1740
rect 720 1424 780 1740
rect 810 1616 870 1740
rect 810 1564 814 1616
rect 866 1564 870 1616
rect 810 1554 870 1564
rect 720 1372 724 1424
rect 776 1372 780 1424
rect 720 1362 780 1372
rect 630 1180 634 1232
rect 686 1180 690 1232
rect 630 1170 690 1180
rect 930 1232 990 1740
rect 1020 1424 1080 1740
rect 1110 1616 1170 1740
rect 1110 1564 1114 1616
rect 1166 1564 1170 1616
rect 1110 1554 1170 1564
rect 1020 1372 1024 1424
rect 1076 1372 1080 1424
rect 1020 1362 1080 1372
rect 930 1180 934 1232
rect 986 1180 990 1232
rect 930 1170 990 1180
rect 1230 1232 1290 1740
rect 1320 1328 1380 1740
rect 1410 1520 1470 1740
rect 1410 1468 1414 1520
rect 1466 1468 1470 1520
rect 1410 1458 1470 1468
rect 1320 1276 1324 1328
rect 1376 1276 1380 1328
rect 1320 1266 1380 1276
rect 1230 1180 1234 1232
rect 1286 1180 1290 1232
rect 1230 1170 1290 1180
rect 210 1084 214 1136
rect 266 1084 270 1136
rect 210 1074 270 1084
rect 1530 1136 1590 1740
rect 1530 1084 1534 1136
rect 1586 1084 1590 1136
rect 1530 1074 1590 1084
rect 1620 1136 1680 1740
rect 1620 1084 1624 1136
rect 1676 1084 1680 1136
rect 1620 1074 1680 1084
rect 1710 1136 1770 1740
rect 1710 1084 1714 1136
rect 1766 1084 1770 1136
rect 1710 1074 1770 1084
rect 30 96 90 700
rect 30 44 34 96
rect 86 44 90 96
rect 30 34 90 44
rect 120 96 180 700
rect 120 44 124 96
rect 176 44 180 96
rect 120 34 180 44
rect 210 96 270 700
rect 330 192 390 700
rect 420 384 480 700
rect 510 576 570 700
rect 510 524 514 576
rect 566 524 570 576
rect 510 514 570 524
rect 420 332 424 384
rect 476 332 480 384
rect 420 322 480 332
rect 330 140 334 192
rect 386 140 390 192
rect 330 130 390 140
rect 630 192 690 700
rect 720 288 780 700
rect 810 480 870 700
rect 810 428 814 480
rect 866 428 870 480
rect 810 418 870 428
rect 720 236 724 288
rect 776 236 780 288
rect 720 226 780 236
rect 630 140 634 192
rect 686 140 690 192
rect 630 130 690 140
rect 930 192 990 700
rect 1020 288 1080 700
rect 1110 480 1170 700
rect 1110 428 1114 480
rect 1166 428 1170 480
rect 1110 418 1170 428
rect 1020 236 1024 288
rect 1076 236 1080 288
rect 1020 226 1080 236
rect 930 140 934 192
rect 986 140 990 192
rect 930 130 990 140
rect 1230 192 1290 700
rect 1320 384 1380 700
rect 1410 576 1470 700
rect 1410 524 1414 576
rect 1466 524 1470 576
rect 1410 514 1470 524
rect 1320 332 1324 384
rect 1376 332 1380 384
rect 1320 322 1380 332
rect 1230 140 1234 192
rect 1286 140 1290 192
rect 1230 130 1290 140
rect 210 44 214 96
rect 266 44 270 96
rect 210 34 270 44
rect 1530 96 1590 700
rect 1530 44 1534 96
rect 1586 44 1590 96
rect 1530 34 1590 44
rect 1620 96 1680 700
rect 1620 44 1624 96
rect 1676 44 1680 96
rect 1620 34 1680 44
rect 1710 96 1770 700
rect 1710 44 1714 96
rect 1766 44 1770 96
rect 1710 34 1770 44
<< via1 >>
rect 34 1084 86 1136
rect 124 1084 176 1136
rect 514 1468 566 1520
rect 424 1276 476 1328
rect 334 1180 386 1232
rect 814 1564 866 1616
rect 724 1372 776 1424
rect 634 1180 686 1232
rect 1114 1564 1166 1616
rect 1024 1372 1076 1424
rect 934 1180 986 1232
rect 1414 1468 1466 1520
rect 1324 1276 1376 1328
rect 1234 1180 1286 1232
rect 214 1084 266 1136
rect 1534 1084 1586 1136
rect 1624 1084 1676 1136
rect 1714 1084 1766 1136
rect -147 44 -95 96
rect 34 44 86 96
rect 124 44 176 96
rect 514 524 566 576
rect 424 332 476 384
rect 334 140 386 192
rect 814 428 866 480
rect 724 236 776 288
rect 634 140 686 192
rect 1114 428 1166 480
rect 1024 236 1076 288
rect 934 140 986 192
rect 1414 524 1466 576
rect 1324 332 1376 384
rect 1234 140 1286 192
rect 214 44 266 96
rect 1534 44 1586 96
rect 1624 44 1676 96
rect 1714 44 1766 96
<< metal2 >>
rect 0 1618 1920 1620
rect 0 1616 1852 1618
rect 0 1564 814 1616
rect 866 1564 1114 1616
rect 1166 1564 1852 1616
rect 0 1562 1852 1564
rect 1908 1562 1920 1618
rect 0 1560 1920 1562
rect 0 1522 2080 1524
rect 0 1520 2012 1522
rect 0 1468 514 1520
rect 566 1468 1414 1520
rect 1466 1468 2012 1520
rect 0 1466 2012 1468
rect 2068 1466 2080 1522
rect 0 1464 2080 1466
rect 0 1426 2240 1428
rect 0 1424 2172 1426
rect 0 1372 724 1424
rect 776 1372 1024 1424
rect 1076 1372 2172 1424
rect 0 1370 2172 1372
rect 2228 1370 2240 1426
rect 0 1368 2240 1370
rect 0 1330 2400 1332
rect 0 1328 2332 1330
rect 0 1276 424 1328
rect 476 1276 1324 1328
rect 1376 1276 2332 1328
rect 0 1274 2332 1276
rect 2388 1274 2400 1330
rect 0 1272 2400 1274
rect 0 1234 2560 1236
rect 0 1232 2492 1234
rect 0 1180 334 1232
rect 386 1180 634 1232
rect 686 1180 934 1232
rect 986 1180 1234 1232
rect 1286 1180 2492 1232
rect 0 1178 2492 1180
rect 2548 1178 2560 1234
rect 0 1176 2560 1178
rect 0 1138 2720 1140
rect 0 1136 2652 1138
rect 0 1084 34 1136
rect 86 1084 124 1136
rect 176 1084 214 1136
rect 266 1084 1534 1136
rect 1586 1084 1624 1136
rect 1676 1084 1714 1136
rect 1766 1084 2652 1136
rect 0 1082 2652 1084
rect 2708 1082 2720 1138
rect 0 1080 2720 1082
rect -162 578 1920 580
rect -162 576 1852 578
rect -162 524 514 576
rect 566 524 1414 576
rect 1466 524 1852 576
rect -162 522 1852 524
rect 1908 522 1920 578
rect -162 520 1920 522
rect -162 482 2080 484
rect -162 480 2012 482
rect -162 428 814 480
rect 866 428 1114 480
rect 1166 428 2012 480
rect -162 426 2012 428
rect 2068 426 2080 482
rect -162 424 2080 426
rect -162 386 2240 388
rect -162 384 2172 386
rect -162 332 424 384
rect 476 332 1324 384
rect 1376 332 2172 384
rect -162 330 2172 332
rect 2228 330 2240 386
rect -162 328 2240 330
rect -162 290 2400 292
rect -162 288 2332 290
rect -162 236 724 288
rect 776 236 1024 288
rect 1076 236 2332 288
rect -162 234 2332 236
rect 2388 234 2400 290
rect -162 232 2400 234
rect -162 194 2560 196
rect -162 192 2492 194
rect -162 140 334 192
rect 386 140 634 192
rect 686 140 934 192
rect 986 140 1234 192
rect 1286 140 2492 192
rect -162 138 2492 140
rect 2548 138 2560 194
rect -162 136 2560 138
rect -162 98 2720 100
rect -162 96 2652 98
rect -162 44 -147 96
rect -95 44 34 96
rect 86 44 124 96
rect 176 44 214 96
rect 266 44 1534 96
rect 1586 44 1624 96
rect 1676 44 1714 96
rect 1766 44 2652 96
rect -162 42 2652 44
rect 2708 42 2720 98
rect -162 40 2720 42
<< via2 >>
rect 1852 1562 1908 1618
rect 2012 1466 2068 1522
rect 2172 1370 2228 1426
rect 2332 1274 2388 1330
rect 2492 1178 2548 1234
rect 2652 1082 2708 1138
rect 1852 522 1908 578
rect 2012 426 2068 482
rect 2172 330 2228 386
rect 2332 234 2388 290
rect 2492 138 2548 194
rect 2652 42 2708 98
<< metal3 >>
rect 1840 1618 1920 1630
rect 1840 1562 1852 1618
rect 1908 1562 1920 1618
rect 1840 578 1920 1562
rect 1840 522 1852 578
rect 1908 522 1920 578
rect 1840 510 1920 522
rect 2000 1522 2080 1534
rect 2000 1466 2012 1522
rect 2068 1466 2080 1522
rect 2000 482 2080 1466
rect 2000 426 2012 482
rect 2068 426 2080 482
rect 2000 414 2080 426
rect 2160 1426 2240 1438
rect 2160 1370 2172 1426
rect 2228 1370 2240 1426
rect 2160 386 2240 1370
rect 2160 330 2172 386
rect 2228 330 2240 386
rect 2160 318 2240 330
rect 2320 1330 2400 1342
rect 2320 1274 2332 1330
rect 2388 1274 2400 1330
rect 2320 290 2400 1274
rect 2320 234 2332 290
rect 2388 234 2400 290
rect 2320 222 2400 234
rect 2480 1234 2560 1246
rect 2480 1178 2492 1234
rect 2548 1178 2560 1234
rect 2480 194 2560 1178
rect 2480 138 2492 194
rect 2548 138 2560 194
rect 2480 126 2560 138
rect 2640 1138 2720 1150
rect 2640 1082 2652 1138
rect 2708 1082 2720 1138
rect 2640 98 2720 1082
rect 2640 42 2652 98
rect 2708 42 2720 98
rect 2640 30 2720 42
use nlvt_u  nlvt_u_0
timestamp 1
transform 1 0 0 0 1 720
box 30 -80 270 297
use nlvt_u  nlvt_u_1
timestamp 1
transform 1 0 300 0 1 720
box 30 -80 270 297
use nlvt_u  nlvt_u_2
timestamp 1
transform 1 0 600 0 1 720
box 30 -80 270 297
use nlvt_u  nlvt_u_3
timestamp 1
transform 1 0 900 0 1 720
box 30 -80 270 297
use nlvt_u  nlvt_u_4
timestamp 1
transform 1 0 1200 0 1 720
box 30 -80 270 297
use nlvt_u  nlvt_u_5
timestamp 1
transform 1 0 1500 0 1 720
box 30 -80 270 297
use nlvt_u  nlvt_u_6
timestamp 1
transform 1 0 0 0 1 1760
box 30 -80 270 297
use nlvt_u  nlvt_u_7
timestamp 1
transform 1 0 300 0 1 1760
box 30 -80 270 297
use nlvt_u  nlvt_u_8
timestamp 1
transform 1 0 600 0 1 1760
box 30 -80 270 297
use nlvt_u  nlvt_u_9
timestamp 1
transform 1 0 900 0 1 1760
box 30 -80 270 297
use nlvt_u  nlvt_u_10
timestamp 1
transform 1 0 1200 0 1 1760
box 30 -80 270 297
use nlvt_u  nlvt_u_11
timestamp 1
transform 1 0 1500 0 1 1760
box 30 -80 270 297
use ring_p_corner  ring_p_corner_0
timestamp 1
transform 1 0 -162 0 1 -162
box 0 0 82 82
use ring_p_corner  ring_p_corner_1
timestamp 1
transform 1 0 -162 0 1 2320
box 0 0 82 82
use ring_p_corner  ring_p_corner_2
timestamp 1
transform 1 0 2920 0 1 -162
box 0 0 82 82
use ring_p_corner  ring_p_corner_3
timestamp 1
transform 1 0 2920 0 1 2320
box 0 0 82 82
use ring_p_side  ring_p_side_0
timestamp 1
transform 1 0 -80 0 1 -162
box 0 0 200 82
use ring_p_side  ring_p_side_1
timestamp 1
transform 1 0 -80 0 1 2320
box 0 0 200 82
use ring_p_side  ring_p_side_2
timestamp 1
transform 1 0 120 0 1 -162
box 0 0 200 82
use ring_p_side  ring_p_side_3
timestamp 1
transform 1 0 120 0 1 2320
box 0 0 200 82
use ring_p_side  ring_p_side_4
timestamp 1
transform 1 0 320 0 1 -162
box 0 0 200 82
use ring_p_side  ring_p_side_5
timestamp 1
transform 1 0 320 0 1 2320
box 0 0 200 82
use ring_p_side  ring_p_side_6
timestamp 1
transform 1 0 520 0 1 -162
box 0 0 200 82
use ring_p_side  ring_p_side_7
timestamp 1
transform 1 0 520 0 1 2320
box 0 0 200 82
use ring_p_side  ring_p_side_8
timestamp 1
transform 1 0 720 0 1 -162
box 0 0 200 82
use ring_p_side  ring_p_side_9
timestamp 1
transform 1 0 720 0 1 2320
box 0 0 200 82
use ring_p_side  ring_p_side_10
timestamp 1
transform 1 0 920 0 1 -162
box 0 0 200 82
use ring_p_side  ring_p_side_11
timestamp 1
transform 1 0 920 0 1 2320
box 0 0 200 82
use ring_p_side  ring_p_side_12
timestamp 1
transform 1 0 1120 0 1 -162
box 0 0 200 82
use ring_p_side  ring_p_side_13
timestamp 1
transform 1 0 1120 0 1 2320
box 0 0 200 82
use ring_p_side  ring_p_side_14
timestamp 1
transform 1 0 1320 0 1 -162
box 0 0 200 82
use ring_p_side  ring_p_side_15
timestamp 1
transform 1 0 1320 0 1 2320
box 0 0 200 82
use ring_p_side  ring_p_side_16
timestamp 1
transform 1 0 1520 0 1 -162
box 0 0 200 82
use ring_p_side  ring_p_side_17
timestamp 1
transform 1 0 1520 0 1 2320
box 0 0 200 82
use ring_p_side  ring_p_side_18
timestamp 1
transform 1 0 1720 0 1 -162
box 0 0 200 82
use ring_p_side  ring_p_side_19
timestamp 1
transform 1 0 1720 0 1 2320
box 0 0 200 82
use ring_p_side  ring_p_side_20
timestamp 1
transform 1 0 1920 0 1 -162
box 0 0 200 82
use ring_p_side  ring_p_side_21
timestamp 1
transform 1 0 1920 0 1 2320
box 0 0 200 82
use ring_p_side  ring_p_side_22
timestamp 1
transform 1 0 2120 0 1 -162
box 0 0 200 82
use ring_p_side  ring_p_side_23
timestamp 1
transform 1 0 2120 0 1 2320
box 0 0 200 82
use ring_p_side  ring_p_side_24
timestamp 1
transform 1 0 2320 0 1 -162
box 0 0 200 82
use ring_p_side  ring_p_side_25
timestamp 1
transform 1 0 2320 0 1 2320
box 0 0 200 82
use ring_p_side  ring_p_side_26
timestamp 1
transform 1 0 2520 0 1 -162
box 0 0 200 82
use ring_p_side  ring_p_side_27
timestamp 1
transform 1 0 2520 0 1 2320
box 0 0 200 82
use ring_p_side  ring_p_side_28
timestamp 1
transform 1 0 2720 0 1 -162
box 0 0 200 82
use ring_p_side  ring_p_side_29
timestamp 1
transform 1 0 2720 0 1 2320
box 0 0 200 82
use ring_p_side  ring_p_side_30
timestamp 1
transform 0 1 -162 -1 0 120
box 0 0 200 82
use ring_p_side  ring_p_side_31
timestamp 1
transform 0 1 2920 -1 0 120
box 0 0 200 82
use ring_p_side  ring_p_side_32
timestamp 1
transform 0 1 -162 -1 0 320
box 0 0 200 82
use ring_p_side  ring_p_side_33
timestamp 1
transform 0 1 2920 -1 0 320
box 0 0 200 82
use ring_p_side  ring_p_side_34
timestamp 1
transform 0 1 -162 -1 0 520
box 0 0 200 82
use ring_p_side  ring_p_side_35
timestamp 1
transform 0 1 2920 -1 0 520
box 0 0 200 82
use ring_p_side  ring_p_side_36
timestamp 1
transform 0 1 -162 -1 0 720
box 0 0 200 82
use ring_p_side  ring_p_side_37
timestamp 1
transform 0 1 2920 -1 0 720
box 0 0 200 82
use ring_p_side  ring_p_side_38
timestamp 1
transform 0 1 -162 -1 0 920
box 0 0 200 82
use ring_p_side  ring_p_side_39
timestamp 1
transform 0 1 2920 -1 0 920
box 0 0 200 82
use ring_p_side  ring_p_side_40
timestamp 1
transform 0 1 -162 -1 0 1120
box 0 0 200 82
use ring_p_side  ring_p_side_41
timestamp 1
transform 0 1 2920 -1 0 1120
box 0 0 200 82
use ring_p_side  ring_p_side_42
timestamp 1
transform 0 1 -162 -1 0 1320
box 0 0 200 82
use ring_p_side  ring_p_side_43
timestamp 1
transform 0 1 2920 -1 0 1320
box 0 0 200 82
use ring_p_side  ring_p_side_44
timestamp 1
transform 0 1 -162 -1 0 1520
box 0 0 200 82
use ring_p_side  ring_p_side_45
timestamp 1
transform 0 1 2920 -1 0 1520
box 0 0 200 82
use ring_p_side  ring_p_side_46
timestamp 1
transform 0 1 -162 -1 0 1720
box 0 0 200 82
use ring_p_side  ring_p_side_47
timestamp 1
transform 0 1 2920 -1 0 1720
box 0 0 200 82
use ring_p_side  ring_p_side_48
timestamp 1
transform 0 1 -162 -1 0 1920
box 0 0 200 82
use ring_p_side  ring_p_side_49
timestamp 1
transform 0 1 2920 -1 0 1920
box 0 0 200 82
use ring_p_side  ring_p_side_50
timestamp 1
transform 0 1 -162 -1 0 2120
box 0 0 200 82
use ring_p_side  ring_p_side_51
timestamp 1
transform 0 1 2920 -1 0 2120
box 0 0 200 82
use ring_p_side  ring_p_side_52
timestamp 1
transform 0 1 -162 -1 0 2320
box 0 0 200 82
use ring_p_side  ring_p_side_53
timestamp 1
transform 0 1 2920 -1 0 2320
box 0 0 200 82
<< labels >>
rlabel metal2 -162 520 -102 580 0 DA
port 1 nsew
rlabel metal2 -162 424 -102 484 0 DB
port 2 nsew
rlabel metal2 -162 328 -102 388 0 GA
port 3 nsew
rlabel metal2 -162 232 -102 292 0 GB
port 4 nsew
rlabel metal2 -162 136 -102 196 0 S
port 5 nsew
rlabel metal2 -162 40 -102 100 0 VSS
port 6 nsew
<< properties >>
string generator tiles/build.tcl from cells/ccp_n_abba2.tcl
<< end >>
