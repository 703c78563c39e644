magic
tech sky130A
magscale 1 2
timestamp 1
<< metal1 >>
rect 330 2190 390 2200
rect 330 2138 334 2190
rect 386 2138 390 2190
rect 330 1774 390 2138
rect 630 2190 690 2200
rect 630 2138 634 2190
rect 686 2138 690 2190
rect 510 2046 570 2056
rect 510 1994 514 2046
rect 566 1994 570 2046
rect 510 1774 570 1994
rect 630 1774 690 2138
rect 930 2190 990 2200
rect 930 2138 934 2190
rect 986 2138 990 2190
rect 810 2046 870 2056
rect 810 1994 814 2046
rect 866 1994 870 2046
rect 810 1774 870 1994
rect 930 1774 990 2138
rect 1230 2190 1290 2200
rect 1230 2138 1234 2190
rect 1286 2138 1290 2190
rect 1110 2046 1170 2056
rect 1110 1994 1114 2046
rect 1166 1994 1170 2046
rect 1110 1774 1170 1994
rect 1230 1774 1290 2138
rect 1530 2190 1590 2200
rect 1530 2138 1534 2190
rect 1586 2138 1590 2190
rect 1410 1950 1470 1960
rect 1410 1898 1414 1950
rect 1466 1898 1470 1950
rect 1410 1774 1470 1898
rect 1530 1774 1590 2138
rect 1710 2046 1770 2056
rect 1710 1994 1714 2046
rect 1766 1994 1770 2046
rect 1710 1774 1770 1994
rect 30 1370 90 1494
rect 30 1318 34 1370
rect 86 1318 90 1370
rect 30 1308 90 1318
rect 120 1370 180 1494
rect 120 1318 124 1370
rect 176 1318 180 1370
rect 120 1308 180 1318
rect 210 1370 270 1494
rect 210 1318 214 1370
rect 266 1318 270 1370
rect 210 1308 270 1318
rect 420 1274 480 1494
rect 420 1222 424 1274
rect 476 1222 480 1274
rect 420 1212 480 1222
rect 720 1274 780 1494
rect 720 1222 724 1274
rect 776 1222 780 1274
rect 720 1212 780 1222
rect 1020 1274 1080 1494
rect 1020 1222 1024 1274
rect 1076 1222 1080 1274
rect 1020 1212 1080 1222
rect 1320 1274 1380 1494
rect 1320 1222 1324 1274
rect 1376 1222 1380 1274
rect 1320 1212 1380 1222
rect 1620 1274 1680 1494
rect 1830 1370 1890 1494
rect 1830 1318 1834 1370
rect 1886 1318 1890 1370
rect 1830 1308 1890 1318
rect 1920 1370 1980 1494
rect 1920 1318 1924 1370
rect 1976 1318 1980 1370
rect 1920 1308 1980 1318
rect 2010 1370 2070 1494
rect 2010 1318 2014 1370
rect 2066 1318 2070 1370
rect 2010 1308 2070 1318
rect 1620 1222 1624 1274
rect 1676 1222 1680 1274
rect 1620 1212 1680 1222
rect 420 1060 480 1070
rect 420 1008 424 1060
rect 476 1008 480 1060
rect 30 964 90 974
rect 30 912 34 964
rect 86 912 90 964
rect 30 788 90 912
rect 120 964 180 974
rect 120 912 124 964
rect 176 912 180 964
rect 120 788 180 912
rect 210 964 270 974
rect 210 912 214 964
rect 266 912 270 964
rect 210 788 270 912
rect 420 788 480 1008
rect 720 1060 780 1070
rect 720 1008 724 1060
rect 776 1008 780 1060
rect 720 788 780 1008
rect 1020 1060 1080 1070
rect 1020 1008 1024 1060
rect 1076 1008 1080 1060
rect 1020 788 1080 1008
rect 1320 1060 1380 1070
rect 1320 1008 1324 1060
rect 1376 1008 1380 1060
rect 1320 788 1380 1008
rect 1620 1060 1680 1070
rect 1620 1008 1624 1060
rect 1676 1008 1680 1060
rect 1620 788 1680 1008
rect 1830 964 1890 974
rect 1830 912 1834 964
rect 1886 912 1890 964
rect 1830 788 1890 912
rect 1920 964 1980 974
rect 1920 912 1924 964
rect 1976 912 1980 964
rect 1920 788 1980 912
rect 2010 964 2070 974
rect 2010 912 2014 964
rect 2066 912 2070 964
rect 2010 788 2070 912
rect 330 144 390 508
rect 510 288 570 508
rect 510 236 514 288
rect 566 236 570 288
rect 510 226 570 236
rect 330 92 334 144
rect 386 92 390 144
rect 330 82 390 92
rect 630 144 690 508
rect 810 384 870 508
rect 810 332 814 384
rect 866 332 870 384
rect 810 322 870 332
rect 630 92 634 144
rect 686 92 690 144
rect 630 82 690 92
rect 930 144 990 508
rect 1110 288 1170 508
rect 1110 236 1114 288
rect 1166 236 1170 288
rect 1110 226 1170 236
rect 930 92 934 144
rect 986 92 990 144
rect 930 82 990 92
rect 1230 144 1290 508
rect 1410 288 1470 508
rect 1410 236 1414 288
rect 1466 236 1470 288
rect 1410 226 1470 236
rect 1230 92 1234 144
rect 1286 92 1290 144
rect 1230 82 1290 92
rect 1530 144 1590 508
rect 1710 288 1770 508
rect 1710 236 1714 288
rect 1766 236 1770 288
rect 1710 226 1770 236
rect 1530 92 1534 144
rect 1586 92 1590 144
rect 1530 82 1590 92
<< via1 >>
rect 334 2138 386 2190
rect 634 2138 686 2190
rect 514 1994 566 2046
rect 934 2138 986 2190
rect 814 1994 866 2046
rect 1234 2138 1286 2190
rect 1114 1994 1166 2046
rect 1534 2138 1586 2190
rect 1414 1898 1466 1950
rect 1714 1994 1766 2046
rect -357 1318 -305 1370
rect 34 1318 86 1370
rect 124 1318 176 1370
rect 214 1318 266 1370
rect 424 1222 476 1274
rect 724 1222 776 1274
rect 1024 1222 1076 1274
rect 1324 1222 1376 1274
rect 1834 1318 1886 1370
rect 1924 1318 1976 1370
rect 2014 1318 2066 1370
rect 1624 1222 1676 1274
rect 424 1008 476 1060
rect -357 912 -305 964
rect 34 912 86 964
rect 124 912 176 964
rect 214 912 266 964
rect 724 1008 776 1060
rect 1024 1008 1076 1060
rect 1324 1008 1376 1060
rect 1624 1008 1676 1060
rect 1834 912 1886 964
rect 1924 912 1976 964
rect 2014 912 2066 964
rect 514 236 566 288
rect 334 92 386 144
rect 814 332 866 384
rect 634 92 686 144
rect 1114 236 1166 288
rect 934 92 986 144
rect 1414 236 1466 288
rect 1234 92 1286 144
rect 1714 236 1766 288
rect 1534 92 1586 144
<< metal2 >>
rect 0 2192 2380 2242
rect 0 2190 1022 2192
rect 0 2138 334 2190
rect 386 2138 634 2190
rect 686 2138 934 2190
rect 986 2138 1022 2190
rect 0 2136 1022 2138
rect 1078 2190 2380 2192
rect 1078 2138 1234 2190
rect 1286 2138 1534 2190
rect 1586 2138 2380 2190
rect 1078 2136 2380 2138
rect 0 2086 2380 2136
rect 0 2048 2380 2050
rect 0 2046 2312 2048
rect 0 1994 514 2046
rect 566 1994 814 2046
rect 866 1994 1114 2046
rect 1166 1994 1714 2046
rect 1766 1994 2312 2046
rect 0 1992 2312 1994
rect 2368 1992 2380 2048
rect 0 1990 2380 1992
rect 0 1952 2380 1954
rect 0 1950 2152 1952
rect 0 1898 1414 1950
rect 1466 1898 2152 1950
rect 0 1896 2152 1898
rect 2208 1896 2380 1952
rect 0 1894 2380 1896
rect -372 1370 2380 1374
rect -372 1318 -357 1370
rect -305 1318 34 1370
rect 86 1318 124 1370
rect 176 1318 214 1370
rect 266 1318 1834 1370
rect 1886 1318 1924 1370
rect 1976 1318 2014 1370
rect 2066 1318 2380 1370
rect -372 1314 2380 1318
rect 0 1276 2380 1278
rect 0 1274 2152 1276
rect 0 1222 424 1274
rect 476 1222 724 1274
rect 776 1222 1024 1274
rect 1076 1222 1324 1274
rect 1376 1222 1624 1274
rect 1676 1222 2152 1274
rect 0 1220 2152 1222
rect 2208 1220 2380 1276
rect -372 1209 -40 1219
rect 0 1218 2380 1220
rect -372 1073 -108 1209
rect -52 1073 -40 1209
rect -372 1063 -40 1073
rect 0 1062 2380 1064
rect 0 1060 2152 1062
rect 0 1008 424 1060
rect 476 1008 724 1060
rect 776 1008 1024 1060
rect 1076 1008 1324 1060
rect 1376 1008 1624 1060
rect 1676 1008 2152 1060
rect 0 1006 2152 1008
rect 2208 1006 2380 1062
rect 0 1004 2380 1006
rect -372 964 2380 968
rect -372 912 -357 964
rect -305 912 34 964
rect 86 912 124 964
rect 176 912 214 964
rect 266 912 1834 964
rect 1886 912 1924 964
rect 1976 912 2014 964
rect 2066 912 2380 964
rect -372 908 2380 912
rect -372 386 2380 388
rect -372 384 2152 386
rect -372 332 814 384
rect 866 332 2152 384
rect -372 330 2152 332
rect 2208 330 2380 386
rect -372 328 2380 330
rect -372 290 2380 292
rect -372 288 2312 290
rect -372 236 514 288
rect 566 236 1114 288
rect 1166 236 1414 288
rect 1466 236 1714 288
rect 1766 236 2312 288
rect -372 234 2312 236
rect 2368 234 2380 290
rect -372 232 2380 234
rect 0 146 2380 196
rect 0 144 1022 146
rect 0 92 334 144
rect 386 92 634 144
rect 686 92 934 144
rect 986 92 1022 144
rect 0 90 1022 92
rect 1078 144 2380 146
rect 1078 92 1234 144
rect 1286 92 1534 144
rect 1586 92 2380 144
rect 1078 90 2380 92
rect 0 40 2380 90
<< via2 >>
rect 1022 2136 1078 2192
rect 2312 1992 2368 2048
rect 2152 1896 2208 1952
rect 2152 1220 2208 1276
rect -108 1073 -52 1209
rect 2152 1006 2208 1062
rect 2152 330 2208 386
rect 2312 234 2368 290
rect 1022 90 1078 146
<< metal3 >>
rect 970 2192 1130 2244
rect 970 2136 1022 2192
rect 1078 2136 1130 2192
rect 970 1221 1130 2136
rect 2300 2048 2380 2060
rect 2300 1992 2312 2048
rect 2368 1992 2380 2048
rect -120 1209 1130 1221
rect -120 1073 -108 1209
rect -52 1073 1130 1209
rect -120 1061 1130 1073
rect 970 146 1130 1061
rect 2140 1952 2220 1964
rect 2140 1896 2152 1952
rect 2208 1896 2220 1952
rect 2140 1276 2220 1896
rect 2140 1220 2152 1276
rect 2208 1220 2220 1276
rect 2140 1062 2220 1220
rect 2140 1006 2152 1062
rect 2208 1006 2220 1062
rect 2140 386 2220 1006
rect 2140 330 2152 386
rect 2208 330 2220 386
rect 2140 318 2220 330
rect 2300 290 2380 1992
rect 2300 234 2312 290
rect 2368 234 2380 290
rect 2300 222 2380 234
rect 970 90 1022 146
rect 1078 90 1130 146
rect 970 38 1130 90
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
transform 1 0 1800 0 1 548
box 30 -100 270 300
use nlvt_u  nlvt_u_7
timestamp 1
transform 1 0 0 0 1 1534
box 30 -100 270 300
use nlvt_u  nlvt_u_8
timestamp 1
transform 1 0 300 0 1 1534
box 30 -100 270 300
use nlvt_u  nlvt_u_9
timestamp 1
transform 1 0 600 0 1 1534
box 30 -100 270 300
use nlvt_u  nlvt_u_10
timestamp 1
transform 1 0 900 0 1 1534
box 30 -100 270 300
use nlvt_u  nlvt_u_11
timestamp 1
transform 1 0 1200 0 1 1534
box 30 -100 270 300
use nlvt_u  nlvt_u_12
timestamp 1
transform 1 0 1500 0 1 1534
box 30 -100 270 300
use nlvt_u  nlvt_u_13
timestamp 1
transform 1 0 1800 0 1 1534
box 30 -100 270 300
use ring_p_corner  ring_p_corner_0
timestamp 1
transform 1 0 -372 0 1 -241
box 0 0 82 82
use ring_p_corner  ring_p_corner_1
timestamp 1
transform 1 0 -372 0 1 2441
box 0 0 82 82
use ring_p_corner  ring_p_corner_2
timestamp 1
transform 1 0 2510 0 1 -241
box 0 0 82 82
use ring_p_corner  ring_p_corner_3
timestamp 1
transform 1 0 2510 0 1 2441
box 0 0 82 82
use ring_p_side  ring_p_side_0
timestamp 1
transform 1 0 -290 0 1 -241
box 0 0 200 82
use ring_p_side  ring_p_side_1
timestamp 1
transform 1 0 -290 0 1 2441
box 0 0 200 82
use ring_p_side  ring_p_side_2
timestamp 1
transform 1 0 -90 0 1 -241
box 0 0 200 82
use ring_p_side  ring_p_side_3
timestamp 1
transform 1 0 -90 0 1 2441
box 0 0 200 82
use ring_p_side  ring_p_side_4
timestamp 1
transform 1 0 110 0 1 -241
box 0 0 200 82
use ring_p_side  ring_p_side_5
timestamp 1
transform 1 0 110 0 1 2441
box 0 0 200 82
use ring_p_side  ring_p_side_6
timestamp 1
transform 1 0 310 0 1 -241
box 0 0 200 82
use ring_p_side  ring_p_side_7
timestamp 1
transform 1 0 310 0 1 2441
box 0 0 200 82
use ring_p_side  ring_p_side_8
timestamp 1
transform 1 0 510 0 1 -241
box 0 0 200 82
use ring_p_side  ring_p_side_9
timestamp 1
transform 1 0 510 0 1 2441
box 0 0 200 82
use ring_p_side  ring_p_side_10
timestamp 1
transform 1 0 710 0 1 -241
box 0 0 200 82
use ring_p_side  ring_p_side_11
timestamp 1
transform 1 0 710 0 1 2441
box 0 0 200 82
use ring_p_side  ring_p_side_12
timestamp 1
transform 1 0 910 0 1 -241
box 0 0 200 82
use ring_p_side  ring_p_side_13
timestamp 1
transform 1 0 910 0 1 2441
box 0 0 200 82
use ring_p_side  ring_p_side_14
timestamp 1
transform 1 0 1110 0 1 -241
box 0 0 200 82
use ring_p_side  ring_p_side_15
timestamp 1
transform 1 0 1110 0 1 2441
box 0 0 200 82
use ring_p_side  ring_p_side_16
timestamp 1
transform 1 0 1310 0 1 -241
box 0 0 200 82
use ring_p_side  ring_p_side_17
timestamp 1
transform 1 0 1310 0 1 2441
box 0 0 200 82
use ring_p_side  ring_p_side_18
timestamp 1
transform 1 0 1510 0 1 -241
box 0 0 200 82
use ring_p_side  ring_p_side_19
timestamp 1
transform 1 0 1510 0 1 2441
box 0 0 200 82
use ring_p_side  ring_p_side_20
timestamp 1
transform 1 0 1710 0 1 -241
box 0 0 200 82
use ring_p_side  ring_p_side_21
timestamp 1
transform 1 0 1710 0 1 2441
box 0 0 200 82
use ring_p_side  ring_p_side_22
timestamp 1
transform 1 0 1910 0 1 -241
box 0 0 200 82
use ring_p_side  ring_p_side_23
timestamp 1
transform 1 0 1910 0 1 2441
box 0 0 200 82
use ring_p_side  ring_p_side_24
timestamp 1
transform 1 0 2110 0 1 -241
box 0 0 200 82
use ring_p_side  ring_p_side_25
timestamp 1
transform 1 0 2110 0 1 2441
box 0 0 200 82
use ring_p_side  ring_p_side_26
timestamp 1
transform 1 0 2310 0 1 -241
box 0 0 200 82
use ring_p_side  ring_p_side_27
timestamp 1
transform 1 0 2310 0 1 2441
box 0 0 200 82
use ring_p_side  ring_p_side_28
timestamp 1
transform 0 1 -372 -1 0 41
box 0 0 200 82
use ring_p_side  ring_p_side_29
timestamp 1
transform 0 1 2510 -1 0 41
box 0 0 200 82
use ring_p_side  ring_p_side_30
timestamp 1
transform 0 1 -372 -1 0 241
box 0 0 200 82
use ring_p_side  ring_p_side_31
timestamp 1
transform 0 1 2510 -1 0 241
box 0 0 200 82
use ring_p_side  ring_p_side_32
timestamp 1
transform 0 1 -372 -1 0 441
box 0 0 200 82
use ring_p_side  ring_p_side_33
timestamp 1
transform 0 1 2510 -1 0 441
box 0 0 200 82
use ring_p_side  ring_p_side_34
timestamp 1
transform 0 1 -372 -1 0 641
box 0 0 200 82
use ring_p_side  ring_p_side_35
timestamp 1
transform 0 1 2510 -1 0 641
box 0 0 200 82
use ring_p_side  ring_p_side_36
timestamp 1
transform 0 1 -372 -1 0 841
box 0 0 200 82
use ring_p_side  ring_p_side_37
timestamp 1
transform 0 1 2510 -1 0 841
box 0 0 200 82
use ring_p_side  ring_p_side_38
timestamp 1
transform 0 1 -372 -1 0 1041
box 0 0 200 82
use ring_p_side  ring_p_side_39
timestamp 1
transform 0 1 2510 -1 0 1041
box 0 0 200 82
use ring_p_side  ring_p_side_40
timestamp 1
transform 0 1 -372 -1 0 1241
box 0 0 200 82
use ring_p_side  ring_p_side_41
timestamp 1
transform 0 1 2510 -1 0 1241
box 0 0 200 82
use ring_p_side  ring_p_side_42
timestamp 1
transform 0 1 -372 -1 0 1441
box 0 0 200 82
use ring_p_side  ring_p_side_43
timestamp 1
transform 0 1 2510 -1 0 1441
box 0 0 200 82
use ring_p_side  ring_p_side_44
timestamp 1
transform 0 1 -372 -1 0 1641
box 0 0 200 82
use ring_p_side  ring_p_side_45
timestamp 1
transform 0 1 2510 -1 0 1641
box 0 0 200 82
use ring_p_side  ring_p_side_46
timestamp 1
transform 0 1 -372 -1 0 1841
box 0 0 200 82
use ring_p_side  ring_p_side_47
timestamp 1
transform 0 1 2510 -1 0 1841
box 0 0 200 82
use ring_p_side  ring_p_side_48
timestamp 1
transform 0 1 -372 -1 0 2041
box 0 0 200 82
use ring_p_side  ring_p_side_49
timestamp 1
transform 0 1 2510 -1 0 2041
box 0 0 200 82
use ring_p_side  ring_p_side_50
timestamp 1
transform 0 1 -372 -1 0 2241
box 0 0 200 82
use ring_p_side  ring_p_side_51
timestamp 1
transform 0 1 2510 -1 0 2241
box 0 0 200 82
use ring_p_side  ring_p_side_52
timestamp 1
transform 0 1 -372 -1 0 2441
box 0 0 200 82
use ring_p_side  ring_p_side_53
timestamp 1
transform 0 1 2510 -1 0 2441
box 0 0 200 82
use ring_p_side  ring_p_side_54
timestamp 1
transform 1 0 -290 0 1 1100
box 0 0 200 82
use ring_p_side  ring_p_side_55
timestamp 1
transform 1 0 -90 0 1 1100
box 0 0 200 82
use ring_p_side  ring_p_side_56
timestamp 1
transform 1 0 110 0 1 1100
box 0 0 200 82
use ring_p_side  ring_p_side_57
timestamp 1
transform 1 0 310 0 1 1100
box 0 0 200 82
use ring_p_side  ring_p_side_58
timestamp 1
transform 1 0 510 0 1 1100
box 0 0 200 82
use ring_p_side  ring_p_side_59
timestamp 1
transform 1 0 710 0 1 1100
box 0 0 200 82
use ring_p_side  ring_p_side_60
timestamp 1
transform 1 0 910 0 1 1100
box 0 0 200 82
use ring_p_side  ring_p_side_61
timestamp 1
transform 1 0 1110 0 1 1100
box 0 0 200 82
use ring_p_side  ring_p_side_62
timestamp 1
transform 1 0 1310 0 1 1100
box 0 0 200 82
use ring_p_side  ring_p_side_63
timestamp 1
transform 1 0 1510 0 1 1100
box 0 0 200 82
use ring_p_side  ring_p_side_64
timestamp 1
transform 1 0 1710 0 1 1100
box 0 0 200 82
use ring_p_side  ring_p_side_65
timestamp 1
transform 1 0 1910 0 1 1100
box 0 0 200 82
<< labels >>
rlabel metal2 -372 328 -312 388 0 G
port 1 nsew
rlabel metal2 -372 232 -312 292 0 DB
port 2 nsew
rlabel metal2 -372 1111 -312 1171 0 S
port 3 nsew
rlabel metal2 -372 908 -312 968 0 VSS
port 4 nsew
<< properties >>
string FIXED_BBOX -372 -241 2592 2523
string generator tiles/build.tcl from cells/mir_n_14.tcl
<< end >>
