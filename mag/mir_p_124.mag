magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect -392 -245 3372 3119
<< metal1 >>
rect 330 2782 390 2792
rect 330 2730 334 2782
rect 386 2730 390 2782
rect 330 2270 390 2730
rect 630 2782 690 2792
rect 630 2730 634 2782
rect 686 2730 690 2782
rect 510 2638 570 2648
rect 510 2586 514 2638
rect 566 2586 570 2638
rect 510 2270 570 2586
rect 630 2270 690 2730
rect 930 2782 990 2792
rect 930 2730 934 2782
rect 986 2730 990 2782
rect 810 2542 870 2552
rect 810 2490 814 2542
rect 866 2490 870 2542
rect 810 2270 870 2490
rect 930 2270 990 2730
rect 1230 2782 1290 2792
rect 1230 2730 1234 2782
rect 1286 2730 1290 2782
rect 1110 2638 1170 2648
rect 1110 2586 1114 2638
rect 1166 2586 1170 2638
rect 1110 2270 1170 2586
rect 1230 2270 1290 2730
rect 1530 2782 1590 2792
rect 1530 2730 1534 2782
rect 1586 2730 1590 2782
rect 1410 2446 1470 2456
rect 1410 2394 1414 2446
rect 1466 2394 1470 2446
rect 1410 2270 1470 2394
rect 1530 2270 1590 2730
rect 1830 2782 1890 2792
rect 1830 2730 1834 2782
rect 1886 2730 1890 2782
rect 1710 2638 1770 2648
rect 1710 2586 1714 2638
rect 1766 2586 1770 2638
rect 1710 2270 1770 2586
rect 1830 2270 1890 2730
rect 2130 2782 2190 2792
rect 2130 2730 2134 2782
rect 2186 2730 2190 2782
rect 2010 2542 2070 2552
rect 2010 2490 2014 2542
rect 2066 2490 2070 2542
rect 2010 2270 2070 2490
rect 2130 2270 2190 2730
rect 2310 2638 2370 2648
rect 2310 2586 2314 2638
rect 2366 2586 2370 2638
rect 2310 2270 2370 2586
rect 30 1666 90 1790
rect 30 1614 34 1666
rect 86 1614 90 1666
rect 30 1604 90 1614
rect 120 1666 180 1790
rect 120 1614 124 1666
rect 176 1614 180 1666
rect 120 1604 180 1614
rect 210 1666 270 1790
rect 210 1614 214 1666
rect 266 1614 270 1666
rect 210 1604 270 1614
rect 420 1570 480 1790
rect 420 1518 424 1570
rect 476 1518 480 1570
rect 420 1508 480 1518
rect 720 1570 780 1790
rect 720 1518 724 1570
rect 776 1518 780 1570
rect 720 1508 780 1518
rect 1020 1570 1080 1790
rect 1020 1518 1024 1570
rect 1076 1518 1080 1570
rect 1020 1508 1080 1518
rect 1320 1570 1380 1790
rect 1320 1518 1324 1570
rect 1376 1518 1380 1570
rect 1320 1508 1380 1518
rect 1620 1570 1680 1790
rect 1620 1518 1624 1570
rect 1676 1518 1680 1570
rect 1620 1508 1680 1518
rect 1920 1570 1980 1790
rect 1920 1518 1924 1570
rect 1976 1518 1980 1570
rect 1920 1508 1980 1518
rect 2220 1570 2280 1790
rect 2430 1666 2490 1790
rect 2430 1614 2434 1666
rect 2486 1614 2490 1666
rect 2430 1604 2490 1614
rect 2520 1666 2580 1790
rect 2520 1614 2524 1666
rect 2576 1614 2580 1666
rect 2520 1604 2580 1614
rect 2610 1666 2670 1790
rect 2610 1614 2614 1666
rect 2666 1614 2670 1666
rect 2610 1604 2670 1614
rect 2220 1518 2224 1570
rect 2276 1518 2280 1570
rect 2220 1508 2280 1518
rect 420 1356 480 1366
rect 420 1304 424 1356
rect 476 1304 480 1356
rect 30 1260 90 1270
rect 30 1208 34 1260
rect 86 1208 90 1260
rect 30 1084 90 1208
rect 120 1260 180 1270
rect 120 1208 124 1260
rect 176 1208 180 1260
rect 120 1084 180 1208
rect 210 1260 270 1270
rect 210 1208 214 1260
rect 266 1208 270 1260
rect 210 1084 270 1208
rect 420 1084 480 1304
rect 720 1356 780 1366
rect 720 1304 724 1356
rect 776 1304 780 1356
rect 720 1084 780 1304
rect 1020 1356 1080 1366
rect 1020 1304 1024 1356
rect 1076 1304 1080 1356
rect 1020 1084 1080 1304
rect 1320 1356 1380 1366
rect 1320 1304 1324 1356
rect 1376 1304 1380 1356
rect 1320 1084 1380 1304
rect 1620 1356 1680 1366
rect 1620 1304 1624 1356
rect 1676 1304 1680 1356
rect 1620 1084 1680 1304
rect 1920 1356 1980 1366
rect 1920 1304 1924 1356
rect 1976 1304 1980 1356
rect 1920 1084 1980 1304
rect 2220 1356 2280 1366
rect 2220 1304 2224 1356
rect 2276 1304 2280 1356
rect 2220 1084 2280 1304
rect 2430 1260 2490 1270
rect 2430 1208 2434 1260
rect 2486 1208 2490 1260
rect 2430 1084 2490 1208
rect 2520 1260 2580 1270
rect 2520 1208 2524 1260
rect 2576 1208 2580 1260
rect 2520 1084 2580 1208
rect 2610 1260 2670 1270
rect 2610 1208 2614 1260
rect 2666 1208 2670 1260
rect 2610 1084 2670 1208
rect 330 144 390 604
rect 510 288 570 604
rect 510 236 514 288
rect 566 236 570 288
rect 510 226 570 236
rect 330 92 334 144
rect 386 92 390 144
rect 330 82 390 92
rect 630 144 690 604
rect 810 384 870 604
rect 810 332 814 384
rect 866 332 870 384
rect 810 322 870 332
rect 630 92 634 144
rect 686 92 690 144
rect 630 82 690 92
rect 930 144 990 604
rect 1110 288 1170 604
rect 1110 236 1114 288
rect 1166 236 1170 288
rect 1110 226 1170 236
rect 930 92 934 144
rect 986 92 990 144
rect 930 82 990 92
rect 1230 144 1290 604
rect 1410 480 1470 604
rect 1410 428 1414 480
rect 1466 428 1470 480
rect 1410 418 1470 428
rect 1230 92 1234 144
rect 1286 92 1290 144
rect 1230 82 1290 92
rect 1530 144 1590 604
rect 1710 288 1770 604
rect 1710 236 1714 288
rect 1766 236 1770 288
rect 1710 226 1770 236
rect 1530 92 1534 144
rect 1586 92 1590 144
rect 1530 82 1590 92
rect 1830 144 1890 604
rect 2010 384 2070 604
rect 2010 332 2014 384
rect 2066 332 2070 384
rect 2010 322 2070 332
rect 1830 92 1834 144
rect 1886 92 1890 144
rect 1830 82 1890 92
rect 2130 144 2190 604
rect 2310 288 2370 604
rect 2310 236 2314 288
rect 2366 236 2370 288
rect 2310 226 2370 236
rect 2130 92 2134 144
rect 2186 92 2190 144
rect 2130 82 2190 92
<< via1 >>
rect 334 2730 386 2782
rect 634 2730 686 2782
rect 514 2586 566 2638
rect 934 2730 986 2782
rect 814 2490 866 2542
rect 1234 2730 1286 2782
rect 1114 2586 1166 2638
rect 1534 2730 1586 2782
rect 1414 2394 1466 2446
rect 1834 2730 1886 2782
rect 1714 2586 1766 2638
rect 2134 2730 2186 2782
rect 2014 2490 2066 2542
rect 2314 2586 2366 2638
rect -377 1614 -325 1666
rect 34 1614 86 1666
rect 124 1614 176 1666
rect 214 1614 266 1666
rect 424 1518 476 1570
rect 724 1518 776 1570
rect 1024 1518 1076 1570
rect 1324 1518 1376 1570
rect 1624 1518 1676 1570
rect 1924 1518 1976 1570
rect 2434 1614 2486 1666
rect 2524 1614 2576 1666
rect 2614 1614 2666 1666
rect 2224 1518 2276 1570
rect 424 1304 476 1356
rect -377 1208 -325 1260
rect 34 1208 86 1260
rect 124 1208 176 1260
rect 214 1208 266 1260
rect 724 1304 776 1356
rect 1024 1304 1076 1356
rect 1324 1304 1376 1356
rect 1624 1304 1676 1356
rect 1924 1304 1976 1356
rect 2224 1304 2276 1356
rect 2434 1208 2486 1260
rect 2524 1208 2576 1260
rect 2614 1208 2666 1260
rect 514 236 566 288
rect 334 92 386 144
rect 814 332 866 384
rect 634 92 686 144
rect 1114 236 1166 288
rect 934 92 986 144
rect 1414 428 1466 480
rect 1234 92 1286 144
rect 1714 236 1766 288
rect 1534 92 1586 144
rect 2014 332 2066 384
rect 1834 92 1886 144
rect 2314 236 2366 288
rect 2134 92 2186 144
<< metal2 >>
rect 0 2784 3140 2834
rect 0 2782 1322 2784
rect 0 2730 334 2782
rect 386 2730 634 2782
rect 686 2730 934 2782
rect 986 2730 1234 2782
rect 1286 2730 1322 2782
rect 0 2728 1322 2730
rect 1378 2782 3140 2784
rect 1378 2730 1534 2782
rect 1586 2730 1834 2782
rect 1886 2730 2134 2782
rect 2186 2730 3140 2782
rect 1378 2728 3140 2730
rect 0 2678 3140 2728
rect 0 2640 3140 2642
rect 0 2638 3072 2640
rect 0 2586 514 2638
rect 566 2586 1114 2638
rect 1166 2586 1714 2638
rect 1766 2586 2314 2638
rect 2366 2586 3072 2638
rect 0 2584 3072 2586
rect 3128 2584 3140 2640
rect 0 2582 3140 2584
rect 0 2544 3140 2546
rect 0 2542 2912 2544
rect 0 2490 814 2542
rect 866 2490 2014 2542
rect 2066 2490 2912 2542
rect 0 2488 2912 2490
rect 2968 2488 3140 2544
rect 0 2486 3140 2488
rect 0 2448 3140 2450
rect 0 2446 2752 2448
rect 0 2394 1414 2446
rect 1466 2394 2752 2446
rect 0 2392 2752 2394
rect 2808 2392 3140 2448
rect 0 2390 3140 2392
rect -392 1666 3140 1670
rect -392 1614 -377 1666
rect -325 1614 34 1666
rect 86 1614 124 1666
rect 176 1614 214 1666
rect 266 1614 2434 1666
rect 2486 1614 2524 1666
rect 2576 1614 2614 1666
rect 2666 1614 3140 1666
rect -392 1610 3140 1614
rect 0 1572 3140 1574
rect 0 1570 2752 1572
rect 0 1518 424 1570
rect 476 1518 724 1570
rect 776 1518 1024 1570
rect 1076 1518 1324 1570
rect 1376 1518 1624 1570
rect 1676 1518 1924 1570
rect 1976 1518 2224 1570
rect 2276 1518 2752 1570
rect 0 1516 2752 1518
rect 2808 1516 3140 1572
rect -392 1505 -40 1515
rect 0 1514 3140 1516
rect -392 1369 -108 1505
rect -52 1369 -40 1505
rect -392 1359 -40 1369
rect 0 1358 3140 1360
rect 0 1356 2752 1358
rect 0 1304 424 1356
rect 476 1304 724 1356
rect 776 1304 1024 1356
rect 1076 1304 1324 1356
rect 1376 1304 1624 1356
rect 1676 1304 1924 1356
rect 1976 1304 2224 1356
rect 2276 1304 2752 1356
rect 0 1302 2752 1304
rect 2808 1302 3140 1358
rect 0 1300 3140 1302
rect -392 1260 3140 1264
rect -392 1208 -377 1260
rect -325 1208 34 1260
rect 86 1208 124 1260
rect 176 1208 214 1260
rect 266 1208 2434 1260
rect 2486 1208 2524 1260
rect 2576 1208 2614 1260
rect 2666 1208 3140 1260
rect -392 1204 3140 1208
rect -392 482 3140 484
rect -392 480 2752 482
rect -392 428 1414 480
rect 1466 428 2752 480
rect -392 426 2752 428
rect 2808 426 3140 482
rect -392 424 3140 426
rect -392 386 3140 388
rect -392 384 2912 386
rect -392 332 814 384
rect 866 332 2014 384
rect 2066 332 2912 384
rect -392 330 2912 332
rect 2968 330 3140 386
rect -392 328 3140 330
rect -392 290 3140 292
rect -392 288 3072 290
rect -392 236 514 288
rect 566 236 1114 288
rect 1166 236 1714 288
rect 1766 236 2314 288
rect 2366 236 3072 288
rect -392 234 3072 236
rect 3128 234 3140 290
rect -392 232 3140 234
rect 0 146 3140 196
rect 0 144 1322 146
rect 0 92 334 144
rect 386 92 634 144
rect 686 92 934 144
rect 986 92 1234 144
rect 1286 92 1322 144
rect 0 90 1322 92
rect 1378 144 3140 146
rect 1378 92 1534 144
rect 1586 92 1834 144
rect 1886 92 2134 144
rect 2186 92 3140 144
rect 1378 90 3140 92
rect 0 40 3140 90
<< via2 >>
rect 1322 2728 1378 2784
rect 3072 2584 3128 2640
rect 2912 2488 2968 2544
rect 2752 2392 2808 2448
rect 2752 1516 2808 1572
rect -108 1369 -52 1505
rect 2752 1302 2808 1358
rect 2752 426 2808 482
rect 2912 330 2968 386
rect 3072 234 3128 290
rect 1322 90 1378 146
<< metal3 >>
rect 1270 2784 1430 2836
rect 1270 2728 1322 2784
rect 1378 2728 1430 2784
rect 1270 1517 1430 2728
rect 3060 2640 3140 2652
rect 3060 2584 3072 2640
rect 3128 2584 3140 2640
rect 2900 2544 2980 2556
rect 2900 2488 2912 2544
rect 2968 2488 2980 2544
rect -120 1505 1430 1517
rect -120 1369 -108 1505
rect -52 1369 1430 1505
rect -120 1357 1430 1369
rect 1270 146 1430 1357
rect 2740 2448 2820 2460
rect 2740 2392 2752 2448
rect 2808 2392 2820 2448
rect 2740 1572 2820 2392
rect 2740 1516 2752 1572
rect 2808 1516 2820 1572
rect 2740 1358 2820 1516
rect 2740 1302 2752 1358
rect 2808 1302 2820 1358
rect 2740 482 2820 1302
rect 2740 426 2752 482
rect 2808 426 2820 482
rect 2740 414 2820 426
rect 2900 386 2980 2488
rect 2900 330 2912 386
rect 2968 330 2980 386
rect 2900 318 2980 330
rect 3060 290 3140 2584
rect 3060 234 3072 290
rect 3128 234 3140 290
rect 3060 222 3140 234
rect 1270 90 1322 146
rect 1378 90 1430 146
rect 1270 38 1430 90
use plvt_u  plvt_u_0
timestamp 1
transform 1 0 0 0 1 644
box -6 -100 306 500
use plvt_u  plvt_u_1
timestamp 1
transform 1 0 300 0 1 644
box -6 -100 306 500
use plvt_u  plvt_u_2
timestamp 1
transform 1 0 600 0 1 644
box -6 -100 306 500
use plvt_u  plvt_u_3
timestamp 1
transform 1 0 900 0 1 644
box -6 -100 306 500
use plvt_u  plvt_u_4
timestamp 1
transform 1 0 1200 0 1 644
box -6 -100 306 500
use plvt_u  plvt_u_5
timestamp 1
transform 1 0 1500 0 1 644
box -6 -100 306 500
use plvt_u  plvt_u_6
timestamp 1
transform 1 0 1800 0 1 644
box -6 -100 306 500
use plvt_u  plvt_u_7
timestamp 1
transform 1 0 2100 0 1 644
box -6 -100 306 500
use plvt_u  plvt_u_8
timestamp 1
transform 1 0 2400 0 1 644
box -6 -100 306 500
use plvt_u  plvt_u_9
timestamp 1
transform 1 0 0 0 1 1830
box -6 -100 306 500
use plvt_u  plvt_u_10
timestamp 1
transform 1 0 300 0 1 1830
box -6 -100 306 500
use plvt_u  plvt_u_11
timestamp 1
transform 1 0 600 0 1 1830
box -6 -100 306 500
use plvt_u  plvt_u_12
timestamp 1
transform 1 0 900 0 1 1830
box -6 -100 306 500
use plvt_u  plvt_u_13
timestamp 1
transform 1 0 1200 0 1 1830
box -6 -100 306 500
use plvt_u  plvt_u_14
timestamp 1
transform 1 0 1500 0 1 1830
box -6 -100 306 500
use plvt_u  plvt_u_15
timestamp 1
transform 1 0 1800 0 1 1830
box -6 -100 306 500
use plvt_u  plvt_u_16
timestamp 1
transform 1 0 2100 0 1 1830
box -6 -100 306 500
use plvt_u  plvt_u_17
timestamp 1
transform 1 0 2400 0 1 1830
box -6 -100 306 500
use ring_n_corner  ring_n_corner_0
timestamp 1
transform 1 0 -392 0 1 -245
box -43 -43 125 125
use ring_n_corner  ring_n_corner_1
timestamp 1
transform 1 0 -392 0 1 3037
box -43 -43 125 125
use ring_n_corner  ring_n_corner_2
timestamp 1
transform 1 0 3290 0 1 -245
box -43 -43 125 125
use ring_n_corner  ring_n_corner_3
timestamp 1
transform 1 0 3290 0 1 3037
box -43 -43 125 125
use ring_n_side  ring_n_side_0
timestamp 1
transform 1 0 -310 0 1 -245
box -43 -43 243 125
use ring_n_side  ring_n_side_1
timestamp 1
transform 1 0 -310 0 1 3037
box -43 -43 243 125
use ring_n_side  ring_n_side_2
timestamp 1
transform 1 0 -110 0 1 -245
box -43 -43 243 125
use ring_n_side  ring_n_side_3
timestamp 1
transform 1 0 -110 0 1 3037
box -43 -43 243 125
use ring_n_side  ring_n_side_4
timestamp 1
transform 1 0 90 0 1 -245
box -43 -43 243 125
use ring_n_side  ring_n_side_5
timestamp 1
transform 1 0 90 0 1 3037
box -43 -43 243 125
use ring_n_side  ring_n_side_6
timestamp 1
transform 1 0 290 0 1 -245
box -43 -43 243 125
use ring_n_side  ring_n_side_7
timestamp 1
transform 1 0 290 0 1 3037
box -43 -43 243 125
use ring_n_side  ring_n_side_8
timestamp 1
transform 1 0 490 0 1 -245
box -43 -43 243 125
use ring_n_side  ring_n_side_9
timestamp 1
transform 1 0 490 0 1 3037
box -43 -43 243 125
use ring_n_side  ring_n_side_10
timestamp 1
transform 1 0 690 0 1 -245
box -43 -43 243 125
use ring_n_side  ring_n_side_11
timestamp 1
transform 1 0 690 0 1 3037
box -43 -43 243 125
use ring_n_side  ring_n_side_12
timestamp 1
transform 1 0 890 0 1 -245
box -43 -43 243 125
use ring_n_side  ring_n_side_13
timestamp 1
transform 1 0 890 0 1 3037
box -43 -43 243 125
use ring_n_side  ring_n_side_14
timestamp 1
transform 1 0 1090 0 1 -245
box -43 -43 243 125
use ring_n_side  ring_n_side_15
timestamp 1
transform 1 0 1090 0 1 3037
box -43 -43 243 125
use ring_n_side  ring_n_side_16
timestamp 1
transform 1 0 1290 0 1 -245
box -43 -43 243 125
use ring_n_side  ring_n_side_17
timestamp 1
transform 1 0 1290 0 1 3037
box -43 -43 243 125
use ring_n_side  ring_n_side_18
timestamp 1
transform 1 0 1490 0 1 -245
box -43 -43 243 125
use ring_n_side  ring_n_side_19
timestamp 1
transform 1 0 1490 0 1 3037
box -43 -43 243 125
use ring_n_side  ring_n_side_20
timestamp 1
transform 1 0 1690 0 1 -245
box -43 -43 243 125
use ring_n_side  ring_n_side_21
timestamp 1
transform 1 0 1690 0 1 3037
box -43 -43 243 125
use ring_n_side  ring_n_side_22
timestamp 1
transform 1 0 1890 0 1 -245
box -43 -43 243 125
use ring_n_side  ring_n_side_23
timestamp 1
transform 1 0 1890 0 1 3037
box -43 -43 243 125
use ring_n_side  ring_n_side_24
timestamp 1
transform 1 0 2090 0 1 -245
box -43 -43 243 125
use ring_n_side  ring_n_side_25
timestamp 1
transform 1 0 2090 0 1 3037
box -43 -43 243 125
use ring_n_side  ring_n_side_26
timestamp 1
transform 1 0 2290 0 1 -245
box -43 -43 243 125
use ring_n_side  ring_n_side_27
timestamp 1
transform 1 0 2290 0 1 3037
box -43 -43 243 125
use ring_n_side  ring_n_side_28
timestamp 1
transform 1 0 2490 0 1 -245
box -43 -43 243 125
use ring_n_side  ring_n_side_29
timestamp 1
transform 1 0 2490 0 1 3037
box -43 -43 243 125
use ring_n_side  ring_n_side_30
timestamp 1
transform 1 0 2690 0 1 -245
box -43 -43 243 125
use ring_n_side  ring_n_side_31
timestamp 1
transform 1 0 2690 0 1 3037
box -43 -43 243 125
use ring_n_side  ring_n_side_32
timestamp 1
transform 1 0 2890 0 1 -245
box -43 -43 243 125
use ring_n_side  ring_n_side_33
timestamp 1
transform 1 0 2890 0 1 3037
box -43 -43 243 125
use ring_n_side  ring_n_side_34
timestamp 1
transform 1 0 3090 0 1 -245
box -43 -43 243 125
use ring_n_side  ring_n_side_35
timestamp 1
transform 1 0 3090 0 1 3037
box -43 -43 243 125
use ring_n_side  ring_n_side_36
timestamp 1
transform 0 1 -392 -1 0 37
box -43 -43 243 125
use ring_n_side  ring_n_side_37
timestamp 1
transform 0 1 3290 -1 0 37
box -43 -43 243 125
use ring_n_side  ring_n_side_38
timestamp 1
transform 0 1 -392 -1 0 237
box -43 -43 243 125
use ring_n_side  ring_n_side_39
timestamp 1
transform 0 1 3290 -1 0 237
box -43 -43 243 125
use ring_n_side  ring_n_side_40
timestamp 1
transform 0 1 -392 -1 0 437
box -43 -43 243 125
use ring_n_side  ring_n_side_41
timestamp 1
transform 0 1 3290 -1 0 437
box -43 -43 243 125
use ring_n_side  ring_n_side_42
timestamp 1
transform 0 1 -392 -1 0 637
box -43 -43 243 125
use ring_n_side  ring_n_side_43
timestamp 1
transform 0 1 3290 -1 0 637
box -43 -43 243 125
use ring_n_side  ring_n_side_44
timestamp 1
transform 0 1 -392 -1 0 837
box -43 -43 243 125
use ring_n_side  ring_n_side_45
timestamp 1
transform 0 1 3290 -1 0 837
box -43 -43 243 125
use ring_n_side  ring_n_side_46
timestamp 1
transform 0 1 -392 -1 0 1037
box -43 -43 243 125
use ring_n_side  ring_n_side_47
timestamp 1
transform 0 1 3290 -1 0 1037
box -43 -43 243 125
use ring_n_side  ring_n_side_48
timestamp 1
transform 0 1 -392 -1 0 1237
box -43 -43 243 125
use ring_n_side  ring_n_side_49
timestamp 1
transform 0 1 3290 -1 0 1237
box -43 -43 243 125
use ring_n_side  ring_n_side_50
timestamp 1
transform 0 1 -392 -1 0 1437
box -43 -43 243 125
use ring_n_side  ring_n_side_51
timestamp 1
transform 0 1 3290 -1 0 1437
box -43 -43 243 125
use ring_n_side  ring_n_side_52
timestamp 1
transform 0 1 -392 -1 0 1637
box -43 -43 243 125
use ring_n_side  ring_n_side_53
timestamp 1
transform 0 1 3290 -1 0 1637
box -43 -43 243 125
use ring_n_side  ring_n_side_54
timestamp 1
transform 0 1 -392 -1 0 1837
box -43 -43 243 125
use ring_n_side  ring_n_side_55
timestamp 1
transform 0 1 3290 -1 0 1837
box -43 -43 243 125
use ring_n_side  ring_n_side_56
timestamp 1
transform 0 1 -392 -1 0 2037
box -43 -43 243 125
use ring_n_side  ring_n_side_57
timestamp 1
transform 0 1 3290 -1 0 2037
box -43 -43 243 125
use ring_n_side  ring_n_side_58
timestamp 1
transform 0 1 -392 -1 0 2237
box -43 -43 243 125
use ring_n_side  ring_n_side_59
timestamp 1
transform 0 1 3290 -1 0 2237
box -43 -43 243 125
use ring_n_side  ring_n_side_60
timestamp 1
transform 0 1 -392 -1 0 2437
box -43 -43 243 125
use ring_n_side  ring_n_side_61
timestamp 1
transform 0 1 3290 -1 0 2437
box -43 -43 243 125
use ring_n_side  ring_n_side_62
timestamp 1
transform 0 1 -392 -1 0 2637
box -43 -43 243 125
use ring_n_side  ring_n_side_63
timestamp 1
transform 0 1 3290 -1 0 2637
box -43 -43 243 125
use ring_n_side  ring_n_side_64
timestamp 1
transform 0 1 -392 -1 0 2837
box -43 -43 243 125
use ring_n_side  ring_n_side_65
timestamp 1
transform 0 1 3290 -1 0 2837
box -43 -43 243 125
use ring_n_side  ring_n_side_66
timestamp 1
transform 0 1 -392 -1 0 3037
box -43 -43 243 125
use ring_n_side  ring_n_side_67
timestamp 1
transform 0 1 3290 -1 0 3037
box -43 -43 243 125
use ring_n_side  ring_n_side_68
timestamp 1
transform 1 0 -310 0 1 1396
box -43 -43 243 125
use ring_n_side  ring_n_side_69
timestamp 1
transform 1 0 -110 0 1 1396
box -43 -43 243 125
use ring_n_side  ring_n_side_70
timestamp 1
transform 1 0 90 0 1 1396
box -43 -43 243 125
use ring_n_side  ring_n_side_71
timestamp 1
transform 1 0 290 0 1 1396
box -43 -43 243 125
use ring_n_side  ring_n_side_72
timestamp 1
transform 1 0 490 0 1 1396
box -43 -43 243 125
use ring_n_side  ring_n_side_73
timestamp 1
transform 1 0 690 0 1 1396
box -43 -43 243 125
use ring_n_side  ring_n_side_74
timestamp 1
transform 1 0 890 0 1 1396
box -43 -43 243 125
use ring_n_side  ring_n_side_75
timestamp 1
transform 1 0 1090 0 1 1396
box -43 -43 243 125
use ring_n_side  ring_n_side_76
timestamp 1
transform 1 0 1290 0 1 1396
box -43 -43 243 125
use ring_n_side  ring_n_side_77
timestamp 1
transform 1 0 1490 0 1 1396
box -43 -43 243 125
use ring_n_side  ring_n_side_78
timestamp 1
transform 1 0 1690 0 1 1396
box -43 -43 243 125
use ring_n_side  ring_n_side_79
timestamp 1
transform 1 0 1890 0 1 1396
box -43 -43 243 125
use ring_n_side  ring_n_side_80
timestamp 1
transform 1 0 2090 0 1 1396
box -43 -43 243 125
use ring_n_side  ring_n_side_81
timestamp 1
transform 1 0 2290 0 1 1396
box -43 -43 243 125
use ring_n_side  ring_n_side_82
timestamp 1
transform 1 0 2490 0 1 1396
box -43 -43 243 125
use ring_n_side  ring_n_side_83
timestamp 1
transform 1 0 2690 0 1 1396
box -43 -43 243 125
<< labels >>
rlabel metal2 -392 424 -332 484 0 G
port 1 nsew
rlabel metal2 -392 328 -332 388 0 DB
port 2 nsew
rlabel metal2 -392 232 -332 292 0 DC
port 3 nsew
rlabel metal2 -392 1407 -332 1467 0 S
port 4 nsew
rlabel metal2 -392 1204 -332 1264 0 VDD
port 5 nsew
<< properties >>
string FIXED_BBOX -435 -288 3415 3162
string generator tiles/build.tcl from cells/mir_p_124.tcl
<< end >>
