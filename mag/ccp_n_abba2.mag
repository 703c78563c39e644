magic
tech sky130A
magscale 1 2
timestamp 1
<< metal1 >>
rect 30 2408 90 2418
rect 30 2356 34 2408
rect 86 2356 90 2408
rect 30 1944 90 2356
rect 120 2408 180 2418
rect 120 2356 124 2408
rect 176 2356 180 2408
rect 120 1944 180 2356
rect 210 2408 270 2418
rect 210 2356 214 2408
rect 266 2356 270 2408
rect 210 1944 270 2356
rect 1530 2408 1590 2418
rect 1530 2356 1534 2408
rect 1586 2356 1590 2408
rect 630 2312 690 2322
rect 630 2260 634 2312
rect 686 2260 690 2312
rect 630 1944 690 2260
rect 930 2312 990 2322
rect 930 2260 934 2312
rect 986 2260 990 2312
rect 720 2216 780 2226
rect 720 2164 724 2216
rect 776 2164 780 2216
rect 720 1944 780 2164
rect 810 2120 870 2130
rect 810 2068 814 2120
rect 866 2068 870 2120
rect 810 1944 870 2068
rect 930 1944 990 2260
rect 1020 2216 1080 2226
rect 1020 2164 1024 2216
rect 1076 2164 1080 2216
rect 1020 1944 1080 2164
rect 1110 2120 1170 2130
rect 1110 2068 1114 2120
rect 1166 2068 1170 2120
rect 1110 1944 1170 2068
rect 1530 1944 1590 2356
rect 1620 2408 1680 2418
rect 1620 2356 1624 2408
rect 1676 2356 1680 2408
rect 1620 1944 1680 2356
rect 1710 2408 1770 2418
rect 1710 2356 1714 2408
rect 1766 2356 1770 2408
rect 1710 1944 1770 2356
rect 30 1252 90 1664
rect 30 1200 34 1252
rect 86 1200 90 1252
rect 30 788 90 1200
rect 120 1252 180 1664
rect 120 1200 124 1252
rect 176 1200 180 1252
rect 120 788 180 1200
rect 210 1252 270 1664
rect 330 1348 390 1664
rect 420 1444 480 1664
rect 510 1540 570 1664
rect 510 1488 514 1540
rect 566 1488 570 1540
rect 510 1478 570 1488
rect 420 1392 424 1444
rect 476 1392 480 1444
rect 420 1382 480 1392
rect 330 1296 334 1348
rect 386 1296 390 1348
rect 330 1286 390 1296
rect 1230 1348 1290 1664
rect 1320 1444 1380 1664
rect 1410 1540 1470 1664
rect 1410 1488 1414 1540
rect 1466 1488 1470 1540
rect 1410 1478 1470 1488
rect 1320 1392 1324 1444
rect 1376 1392 1380 1444
rect 1320 1382 1380 1392
rect 1230 1296 1234 1348
rect 1286 1296 1290 1348
rect 1230 1286 1290 1296
rect 210 1200 214 1252
rect 266 1200 270 1252
rect 210 788 270 1200
rect 1530 1252 1590 1664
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
rect 1620 1252 1680 1664
rect 1620 1200 1624 1252
rect 1676 1200 1680 1252
rect 1620 788 1680 1200
rect 1710 1252 1770 1664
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
rect -187 2356 -135 2408
rect 34 2356 86 2408
rect 124 2356 176 2408
rect 214 2356 266 2408
rect 1534 2356 1586 2408
rect 634 2260 686 2312
rect 934 2260 986 2312
rect 724 2164 776 2216
rect 814 2068 866 2120
rect 1024 2164 1076 2216
rect 1114 2068 1166 2120
rect 1624 2356 1676 2408
rect 1714 2356 1766 2408
rect -187 1200 -135 1252
rect 34 1200 86 1252
rect 124 1200 176 1252
rect 514 1488 566 1540
rect 424 1392 476 1444
rect 334 1296 386 1348
rect 1414 1488 1466 1540
rect 1324 1392 1376 1444
rect 1234 1296 1286 1348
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
rect -187 44 -135 96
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
rect -202 2408 2560 2412
rect -202 2356 -187 2408
rect -135 2356 34 2408
rect 86 2356 124 2408
rect 176 2356 214 2408
rect 266 2356 1534 2408
rect 1586 2356 1624 2408
rect 1676 2356 1714 2408
rect 1766 2356 2560 2408
rect -202 2352 2560 2356
rect 0 2314 2560 2316
rect 0 2312 2172 2314
rect 0 2260 634 2312
rect 686 2260 934 2312
rect 986 2260 2172 2312
rect 0 2258 2172 2260
rect 2228 2258 2560 2314
rect 0 2256 2560 2258
rect -202 2218 2560 2220
rect -202 2216 1852 2218
rect -202 2164 724 2216
rect 776 2164 1024 2216
rect 1076 2164 1852 2216
rect -202 2162 1852 2164
rect 1908 2162 2560 2218
rect -202 2160 2560 2162
rect -202 2122 2560 2124
rect -202 2120 2012 2122
rect -202 2068 814 2120
rect 866 2068 1114 2120
rect 1166 2068 2012 2120
rect -202 2066 2012 2068
rect 2068 2066 2560 2122
rect -202 2064 2560 2066
rect 0 1542 2560 1544
rect 0 1540 2332 1542
rect 0 1488 514 1540
rect 566 1488 1414 1540
rect 1466 1488 2332 1540
rect 0 1486 2332 1488
rect 2388 1486 2560 1542
rect 0 1484 2560 1486
rect 0 1446 2560 1448
rect 0 1444 2492 1446
rect 0 1392 424 1444
rect 476 1392 1324 1444
rect 1376 1392 2492 1444
rect 0 1390 2492 1392
rect 2548 1390 2560 1446
rect 0 1388 2560 1390
rect 0 1350 2560 1352
rect 0 1348 2172 1350
rect 0 1296 334 1348
rect 386 1296 1234 1348
rect 1286 1296 2172 1348
rect 0 1294 2172 1296
rect 2228 1294 2560 1350
rect 0 1292 2560 1294
rect -202 1252 2560 1256
rect -202 1200 -187 1252
rect -135 1200 34 1252
rect 86 1200 124 1252
rect 176 1200 214 1252
rect 266 1200 1534 1252
rect 1586 1200 1624 1252
rect 1676 1200 1714 1252
rect 1766 1200 2560 1252
rect -202 1196 2560 1200
rect 0 1158 2560 1160
rect 0 1156 2172 1158
rect 0 1104 334 1156
rect 386 1104 1234 1156
rect 1286 1104 2172 1156
rect 0 1102 2172 1104
rect 2228 1102 2560 1158
rect 0 1100 2560 1102
rect 0 1062 2560 1064
rect 0 1060 1852 1062
rect 0 1008 424 1060
rect 476 1008 1324 1060
rect 1376 1008 1852 1060
rect 0 1006 1852 1008
rect 1908 1006 2560 1062
rect 0 1004 2560 1006
rect 0 966 2560 968
rect 0 964 2012 966
rect 0 912 514 964
rect 566 912 1414 964
rect 1466 912 2012 964
rect 0 910 2012 912
rect 2068 910 2560 966
rect 0 908 2560 910
rect -202 386 2560 388
rect -202 384 2332 386
rect -202 332 814 384
rect 866 332 1114 384
rect 1166 332 2332 384
rect -202 330 2332 332
rect 2388 330 2560 386
rect -202 328 2560 330
rect -202 290 2560 292
rect -202 288 2492 290
rect -202 236 724 288
rect 776 236 1024 288
rect 1076 236 2492 288
rect -202 234 2492 236
rect 2548 234 2560 290
rect -202 232 2560 234
rect -202 194 2560 196
rect -202 192 2172 194
rect -202 140 634 192
rect 686 140 934 192
rect 986 140 2172 192
rect -202 138 2172 140
rect 2228 138 2560 194
rect -202 136 2560 138
rect -202 96 2560 100
rect -202 44 -187 96
rect -135 44 34 96
rect 86 44 124 96
rect 176 44 214 96
rect 266 44 1534 96
rect 1586 44 1624 96
rect 1676 44 1714 96
rect 1766 44 2560 96
rect -202 40 2560 44
<< via2 >>
rect 2172 2258 2228 2314
rect 1852 2162 1908 2218
rect 2012 2066 2068 2122
rect 2332 1486 2388 1542
rect 2492 1390 2548 1446
rect 2172 1294 2228 1350
rect 2172 1102 2228 1158
rect 1852 1006 1908 1062
rect 2012 910 2068 966
rect 2332 330 2388 386
rect 2492 234 2548 290
rect 2172 138 2228 194
<< metal3 >>
rect 2160 2314 2240 2326
rect 2160 2258 2172 2314
rect 2228 2258 2240 2314
rect 1840 2218 1920 2230
rect 1840 2162 1852 2218
rect 1908 2162 1920 2218
rect 1840 1062 1920 2162
rect 1840 1006 1852 1062
rect 1908 1006 1920 1062
rect 1840 994 1920 1006
rect 2000 2122 2080 2134
rect 2000 2066 2012 2122
rect 2068 2066 2080 2122
rect 2000 966 2080 2066
rect 2000 910 2012 966
rect 2068 910 2080 966
rect 2000 898 2080 910
rect 2160 1350 2240 2258
rect 2160 1294 2172 1350
rect 2228 1294 2240 1350
rect 2160 1158 2240 1294
rect 2160 1102 2172 1158
rect 2228 1102 2240 1158
rect 2160 194 2240 1102
rect 2320 1542 2400 1554
rect 2320 1486 2332 1542
rect 2388 1486 2400 1542
rect 2320 386 2400 1486
rect 2320 330 2332 386
rect 2388 330 2400 386
rect 2320 318 2400 330
rect 2480 1446 2560 1458
rect 2480 1390 2492 1446
rect 2548 1390 2560 1446
rect 2480 290 2560 1390
rect 2480 234 2492 290
rect 2548 234 2560 290
rect 2480 222 2560 234
rect 2160 138 2172 194
rect 2228 138 2240 194
rect 2160 126 2240 138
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
use nlvt_u  nlvt_u_6
timestamp 1
transform 1 0 0 0 1 1704
box 30 -100 270 300
use nlvt_u  nlvt_u_7
timestamp 1
transform 1 0 300 0 1 1704
box 30 -100 270 300
use nlvt_u  nlvt_u_8
timestamp 1
transform 1 0 600 0 1 1704
box 30 -100 270 300
use nlvt_u  nlvt_u_9
timestamp 1
transform 1 0 900 0 1 1704
box 30 -100 270 300
use nlvt_u  nlvt_u_10
timestamp 1
transform 1 0 1200 0 1 1704
box 30 -100 270 300
use nlvt_u  nlvt_u_11
timestamp 1
transform 1 0 1500 0 1 1704
box 30 -100 270 300
use ring_p_corner  ring_p_corner_0
timestamp 1
transform 1 0 -202 0 1 -256
box 0 0 82 82
use ring_p_corner  ring_p_corner_1
timestamp 1
transform 1 0 -202 0 1 2626
box 0 0 82 82
use ring_p_corner  ring_p_corner_2
timestamp 1
transform 1 0 2680 0 1 -256
box 0 0 82 82
use ring_p_corner  ring_p_corner_3
timestamp 1
transform 1 0 2680 0 1 2626
box 0 0 82 82
use ring_p_side  ring_p_side_0
timestamp 1
transform 1 0 -120 0 1 -256
box 0 0 200 82
use ring_p_side  ring_p_side_1
timestamp 1
transform 1 0 -120 0 1 2626
box 0 0 200 82
use ring_p_side  ring_p_side_2
timestamp 1
transform 1 0 80 0 1 -256
box 0 0 200 82
use ring_p_side  ring_p_side_3
timestamp 1
transform 1 0 80 0 1 2626
box 0 0 200 82
use ring_p_side  ring_p_side_4
timestamp 1
transform 1 0 280 0 1 -256
box 0 0 200 82
use ring_p_side  ring_p_side_5
timestamp 1
transform 1 0 280 0 1 2626
box 0 0 200 82
use ring_p_side  ring_p_side_6
timestamp 1
transform 1 0 480 0 1 -256
box 0 0 200 82
use ring_p_side  ring_p_side_7
timestamp 1
transform 1 0 480 0 1 2626
box 0 0 200 82
use ring_p_side  ring_p_side_8
timestamp 1
transform 1 0 680 0 1 -256
box 0 0 200 82
use ring_p_side  ring_p_side_9
timestamp 1
transform 1 0 680 0 1 2626
box 0 0 200 82
use ring_p_side  ring_p_side_10
timestamp 1
transform 1 0 880 0 1 -256
box 0 0 200 82
use ring_p_side  ring_p_side_11
timestamp 1
transform 1 0 880 0 1 2626
box 0 0 200 82
use ring_p_side  ring_p_side_12
timestamp 1
transform 1 0 1080 0 1 -256
box 0 0 200 82
use ring_p_side  ring_p_side_13
timestamp 1
transform 1 0 1080 0 1 2626
box 0 0 200 82
use ring_p_side  ring_p_side_14
timestamp 1
transform 1 0 1280 0 1 -256
box 0 0 200 82
use ring_p_side  ring_p_side_15
timestamp 1
transform 1 0 1280 0 1 2626
box 0 0 200 82
use ring_p_side  ring_p_side_16
timestamp 1
transform 1 0 1480 0 1 -256
box 0 0 200 82
use ring_p_side  ring_p_side_17
timestamp 1
transform 1 0 1480 0 1 2626
box 0 0 200 82
use ring_p_side  ring_p_side_18
timestamp 1
transform 1 0 1680 0 1 -256
box 0 0 200 82
use ring_p_side  ring_p_side_19
timestamp 1
transform 1 0 1680 0 1 2626
box 0 0 200 82
use ring_p_side  ring_p_side_20
timestamp 1
transform 1 0 1880 0 1 -256
box 0 0 200 82
use ring_p_side  ring_p_side_21
timestamp 1
transform 1 0 1880 0 1 2626
box 0 0 200 82
use ring_p_side  ring_p_side_22
timestamp 1
transform 1 0 2080 0 1 -256
box 0 0 200 82
use ring_p_side  ring_p_side_23
timestamp 1
transform 1 0 2080 0 1 2626
box 0 0 200 82
use ring_p_side  ring_p_side_24
timestamp 1
transform 1 0 2280 0 1 -256
box 0 0 200 82
use ring_p_side  ring_p_side_25
timestamp 1
transform 1 0 2280 0 1 2626
box 0 0 200 82
use ring_p_side  ring_p_side_26
timestamp 1
transform 1 0 2480 0 1 -256
box 0 0 200 82
use ring_p_side  ring_p_side_27
timestamp 1
transform 1 0 2480 0 1 2626
box 0 0 200 82
use ring_p_side  ring_p_side_28
timestamp 1
transform 0 1 -202 -1 0 26
box 0 0 200 82
use ring_p_side  ring_p_side_29
timestamp 1
transform 0 1 2680 -1 0 26
box 0 0 200 82
use ring_p_side  ring_p_side_30
timestamp 1
transform 0 1 -202 -1 0 226
box 0 0 200 82
use ring_p_side  ring_p_side_31
timestamp 1
transform 0 1 2680 -1 0 226
box 0 0 200 82
use ring_p_side  ring_p_side_32
timestamp 1
transform 0 1 -202 -1 0 426
box 0 0 200 82
use ring_p_side  ring_p_side_33
timestamp 1
transform 0 1 2680 -1 0 426
box 0 0 200 82
use ring_p_side  ring_p_side_34
timestamp 1
transform 0 1 -202 -1 0 626
box 0 0 200 82
use ring_p_side  ring_p_side_35
timestamp 1
transform 0 1 2680 -1 0 626
box 0 0 200 82
use ring_p_side  ring_p_side_36
timestamp 1
transform 0 1 -202 -1 0 826
box 0 0 200 82
use ring_p_side  ring_p_side_37
timestamp 1
transform 0 1 2680 -1 0 826
box 0 0 200 82
use ring_p_side  ring_p_side_38
timestamp 1
transform 0 1 -202 -1 0 1026
box 0 0 200 82
use ring_p_side  ring_p_side_39
timestamp 1
transform 0 1 2680 -1 0 1026
box 0 0 200 82
use ring_p_side  ring_p_side_40
timestamp 1
transform 0 1 -202 -1 0 1226
box 0 0 200 82
use ring_p_side  ring_p_side_41
timestamp 1
transform 0 1 2680 -1 0 1226
box 0 0 200 82
use ring_p_side  ring_p_side_42
timestamp 1
transform 0 1 -202 -1 0 1426
box 0 0 200 82
use ring_p_side  ring_p_side_43
timestamp 1
transform 0 1 2680 -1 0 1426
box 0 0 200 82
use ring_p_side  ring_p_side_44
timestamp 1
transform 0 1 -202 -1 0 1626
box 0 0 200 82
use ring_p_side  ring_p_side_45
timestamp 1
transform 0 1 2680 -1 0 1626
box 0 0 200 82
use ring_p_side  ring_p_side_46
timestamp 1
transform 0 1 -202 -1 0 1826
box 0 0 200 82
use ring_p_side  ring_p_side_47
timestamp 1
transform 0 1 2680 -1 0 1826
box 0 0 200 82
use ring_p_side  ring_p_side_48
timestamp 1
transform 0 1 -202 -1 0 2026
box 0 0 200 82
use ring_p_side  ring_p_side_49
timestamp 1
transform 0 1 2680 -1 0 2026
box 0 0 200 82
use ring_p_side  ring_p_side_50
timestamp 1
transform 0 1 -202 -1 0 2226
box 0 0 200 82
use ring_p_side  ring_p_side_51
timestamp 1
transform 0 1 2680 -1 0 2226
box 0 0 200 82
use ring_p_side  ring_p_side_52
timestamp 1
transform 0 1 -202 -1 0 2426
box 0 0 200 82
use ring_p_side  ring_p_side_53
timestamp 1
transform 0 1 2680 -1 0 2426
box 0 0 200 82
use ring_p_side  ring_p_side_54
timestamp 1
transform 0 1 -202 -1 0 2626
box 0 0 200 82
use ring_p_side  ring_p_side_55
timestamp 1
transform 0 1 2680 -1 0 2626
box 0 0 200 82
<< labels >>
rlabel metal2 -202 2064 -142 2124 0 DA
port 1 nsew
rlabel metal2 -202 328 -142 388 0 DB
port 2 nsew
rlabel metal2 -202 2160 -142 2220 0 GA
port 3 nsew
rlabel metal2 -202 232 -142 292 0 GB
port 4 nsew
rlabel metal2 -202 136 -142 196 0 S
port 5 nsew
rlabel metal2 -202 40 -142 100 0 VSS
port 6 nsew
<< properties >>
string generator tiles/build.tcl from cells/ccp_n_abba2.tcl
<< end >>
