magic
tech sky130A
magscale 1 2
timestamp 1
<< metal1 >>
rect 630 2408 690 2418
rect 630 2356 634 2408
rect 686 2356 690 2408
rect 30 2312 90 2322
rect 30 2260 34 2312
rect 86 2260 90 2312
rect 30 1944 90 2260
rect 120 2312 180 2322
rect 120 2260 124 2312
rect 176 2260 180 2312
rect 120 1944 180 2260
rect 210 2312 270 2322
rect 210 2260 214 2312
rect 266 2260 270 2312
rect 210 1944 270 2260
rect 630 1944 690 2356
rect 930 2408 990 2418
rect 930 2356 934 2408
rect 986 2356 990 2408
rect 720 2216 780 2226
rect 720 2164 724 2216
rect 776 2164 780 2216
rect 720 1944 780 2164
rect 810 2120 870 2130
rect 810 2068 814 2120
rect 866 2068 870 2120
rect 810 1944 870 2068
rect 930 1944 990 2356
rect 1530 2312 1590 2322
rect 1530 2260 1534 2312
rect 1586 2260 1590 2312
rect 1020 2216 1080 2226
rect 1020 2164 1024 2216
rect 1076 2164 1080 2216
rect 1020 1944 1080 2164
rect 1110 2120 1170 2130
rect 1110 2068 1114 2120
rect 1166 2068 1170 2120
rect 1110 1944 1170 2068
rect 1530 1944 1590 2260
rect 1620 2312 1680 2322
rect 1620 2260 1624 2312
rect 1676 2260 1680 2312
rect 1620 1944 1680 2260
rect 1710 2312 1770 2322
rect 1710 2260 1714 2312
rect 1766 2260 1770 2312
rect 1710 1944 1770 2260
rect 30 1348 90 1664
rect 30 1296 34 1348
rect 86 1296 90 1348
rect 30 1286 90 1296
rect 120 1348 180 1664
rect 120 1296 124 1348
rect 176 1296 180 1348
rect 120 1286 180 1296
rect 210 1348 270 1664
rect 210 1296 214 1348
rect 266 1296 270 1348
rect 210 1286 270 1296
rect 330 1252 390 1664
rect 420 1444 480 1664
rect 510 1540 570 1664
rect 510 1488 514 1540
rect 566 1488 570 1540
rect 510 1478 570 1488
rect 420 1392 424 1444
rect 476 1392 480 1444
rect 420 1382 480 1392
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
rect 1230 1252 1290 1664
rect 1320 1444 1380 1664
rect 1410 1540 1470 1664
rect 1410 1488 1414 1540
rect 1466 1488 1470 1540
rect 1410 1478 1470 1488
rect 1320 1392 1324 1444
rect 1376 1392 1380 1444
rect 1320 1382 1380 1392
rect 1530 1348 1590 1664
rect 1530 1296 1534 1348
rect 1586 1296 1590 1348
rect 1530 1286 1590 1296
rect 1620 1348 1680 1664
rect 1620 1296 1624 1348
rect 1676 1296 1680 1348
rect 1620 1286 1680 1296
rect 1710 1348 1770 1664
rect 1710 1296 1714 1348
rect 1766 1296 1770 1348
rect 1710 1286 1770 1296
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
rect 634 2356 686 2408
rect -187 2260 -135 2312
rect 34 2260 86 2312
rect 124 2260 176 2312
rect 214 2260 266 2312
rect 934 2356 986 2408
rect 724 2164 776 2216
rect 814 2068 866 2120
rect 1534 2260 1586 2312
rect 1024 2164 1076 2216
rect 1114 2068 1166 2120
rect 1624 2260 1676 2312
rect 1714 2260 1766 2312
rect -187 1296 -135 1348
rect 34 1296 86 1348
rect 124 1296 176 1348
rect 214 1296 266 1348
rect 514 1488 566 1540
rect 424 1392 476 1444
rect 334 1200 386 1252
rect -187 1104 -135 1156
rect 34 1104 86 1156
rect 124 1104 176 1156
rect 214 1104 266 1156
rect 1414 1488 1466 1540
rect 1324 1392 1376 1444
rect 1534 1296 1586 1348
rect 1624 1296 1676 1348
rect 1714 1296 1766 1348
rect 1234 1200 1286 1252
rect 424 1008 476 1060
rect 514 912 566 964
rect 1534 1104 1586 1156
rect 1324 1008 1376 1060
rect 1414 912 1466 964
rect 1624 1104 1676 1156
rect 1714 1104 1766 1156
rect -187 140 -135 192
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
rect 0 2410 2560 2412
rect 0 2408 2172 2410
rect 0 2356 634 2408
rect 686 2356 934 2408
rect 986 2356 2172 2408
rect 0 2354 2172 2356
rect 2228 2354 2560 2410
rect 0 2352 2560 2354
rect -202 2312 2560 2316
rect -202 2260 -187 2312
rect -135 2260 34 2312
rect 86 2260 124 2312
rect 176 2260 214 2312
rect 266 2260 1534 2312
rect 1586 2260 1624 2312
rect 1676 2260 1714 2312
rect 1766 2260 2560 2312
rect -202 2256 2560 2260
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
rect -202 1348 2560 1352
rect -202 1296 -187 1348
rect -135 1296 34 1348
rect 86 1296 124 1348
rect 176 1296 214 1348
rect 266 1296 1534 1348
rect 1586 1296 1624 1348
rect 1676 1296 1714 1348
rect 1766 1296 2560 1348
rect -202 1292 2560 1296
rect -202 1254 2560 1256
rect -202 1252 2172 1254
rect -202 1200 334 1252
rect 386 1200 1234 1252
rect 1286 1200 2172 1252
rect -202 1198 2172 1200
rect 2228 1198 2560 1254
rect -202 1196 2560 1198
rect -202 1156 2560 1160
rect -202 1104 -187 1156
rect -135 1104 34 1156
rect 86 1104 124 1156
rect 176 1104 214 1156
rect 266 1104 1534 1156
rect 1586 1104 1624 1156
rect 1676 1104 1714 1156
rect 1766 1104 2560 1156
rect -202 1100 2560 1104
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
rect -202 192 2560 196
rect -202 140 -187 192
rect -135 140 34 192
rect 86 140 124 192
rect 176 140 214 192
rect 266 140 1534 192
rect 1586 140 1624 192
rect 1676 140 1714 192
rect 1766 140 2560 192
rect -202 136 2560 140
rect 0 98 2560 100
rect 0 96 2172 98
rect 0 44 634 96
rect 686 44 934 96
rect 986 44 2172 96
rect 0 42 2172 44
rect 2228 42 2560 98
rect 0 40 2560 42
<< via2 >>
rect 2172 2354 2228 2410
rect 1852 2162 1908 2218
rect 2012 2066 2068 2122
rect 2332 1486 2388 1542
rect 2492 1390 2548 1446
rect 2172 1198 2228 1254
rect 1852 1006 1908 1062
rect 2012 910 2068 966
rect 2332 330 2388 386
rect 2492 234 2548 290
rect 2172 42 2228 98
<< metal3 >>
rect 2160 2410 2240 2422
rect 2160 2354 2172 2410
rect 2228 2354 2240 2410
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
rect 2160 1254 2240 2354
rect 2160 1198 2172 1254
rect 2228 1198 2240 1254
rect 2160 98 2240 1198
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
rect 2160 42 2172 98
rect 2228 42 2240 98
rect 2160 30 2240 42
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
rlabel metal2 -202 1196 -142 1256 0 S
port 5 nsew
rlabel metal2 -202 136 -142 196 0 VSS
port 6 nsew
<< properties >>
string FIXED_BBOX -202 -256 2762 2708
string generator tiles/build.tcl from cells/ccp_n_abba2.tcl
<< end >>
