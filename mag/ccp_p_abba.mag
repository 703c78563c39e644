magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect -162 -162 2002 1402
<< metal1 >>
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
rect -162 576 1800 580
rect -162 524 514 576
rect 566 524 1414 576
rect 1466 524 1800 576
rect -162 520 1800 524
rect -162 480 1800 484
rect -162 428 814 480
rect 866 428 1114 480
rect 1166 428 1800 480
rect -162 424 1800 428
rect -162 384 1800 388
rect -162 332 424 384
rect 476 332 1324 384
rect 1376 332 1800 384
rect -162 328 1800 332
rect -162 288 1800 292
rect -162 236 724 288
rect 776 236 1024 288
rect 1076 236 1800 288
rect -162 232 1800 236
rect -162 192 1800 196
rect -162 140 334 192
rect 386 140 634 192
rect 686 140 934 192
rect 986 140 1234 192
rect 1286 140 1800 192
rect -162 136 1800 140
rect -162 96 1800 100
rect -162 44 -147 96
rect -95 44 34 96
rect 86 44 124 96
rect 176 44 214 96
rect 266 44 1534 96
rect 1586 44 1624 96
rect 1676 44 1714 96
rect 1766 44 1800 96
rect -162 40 1800 44
use plvt_u  plvt_u_0
timestamp 1
transform 1 0 0 0 1 720
box -6 -80 306 497
use plvt_u  plvt_u_1
timestamp 1
transform 1 0 300 0 1 720
box -6 -80 306 497
use plvt_u  plvt_u_2
timestamp 1
transform 1 0 600 0 1 720
box -6 -80 306 497
use plvt_u  plvt_u_3
timestamp 1
transform 1 0 900 0 1 720
box -6 -80 306 497
use plvt_u  plvt_u_4
timestamp 1
transform 1 0 1200 0 1 720
box -6 -80 306 497
use plvt_u  plvt_u_5
timestamp 1
transform 1 0 1500 0 1 720
box -6 -80 306 497
use ring_n_corner  ring_n_corner_0
timestamp 1
transform 1 0 -162 0 1 -162
box -36 -36 118 118
use ring_n_corner  ring_n_corner_1
timestamp 1
transform 1 0 -162 0 1 1320
box -36 -36 118 118
use ring_n_corner  ring_n_corner_2
timestamp 1
transform 1 0 1920 0 1 -162
box -36 -36 118 118
use ring_n_corner  ring_n_corner_3
timestamp 1
transform 1 0 1920 0 1 1320
box -36 -36 118 118
use ring_n_side  ring_n_side_0
timestamp 1
transform 1 0 -80 0 1 -162
box -36 -36 236 118
use ring_n_side  ring_n_side_1
timestamp 1
transform 1 0 -80 0 1 1320
box -36 -36 236 118
use ring_n_side  ring_n_side_2
timestamp 1
transform 1 0 120 0 1 -162
box -36 -36 236 118
use ring_n_side  ring_n_side_3
timestamp 1
transform 1 0 120 0 1 1320
box -36 -36 236 118
use ring_n_side  ring_n_side_4
timestamp 1
transform 1 0 320 0 1 -162
box -36 -36 236 118
use ring_n_side  ring_n_side_5
timestamp 1
transform 1 0 320 0 1 1320
box -36 -36 236 118
use ring_n_side  ring_n_side_6
timestamp 1
transform 1 0 520 0 1 -162
box -36 -36 236 118
use ring_n_side  ring_n_side_7
timestamp 1
transform 1 0 520 0 1 1320
box -36 -36 236 118
use ring_n_side  ring_n_side_8
timestamp 1
transform 1 0 720 0 1 -162
box -36 -36 236 118
use ring_n_side  ring_n_side_9
timestamp 1
transform 1 0 720 0 1 1320
box -36 -36 236 118
use ring_n_side  ring_n_side_10
timestamp 1
transform 1 0 920 0 1 -162
box -36 -36 236 118
use ring_n_side  ring_n_side_11
timestamp 1
transform 1 0 920 0 1 1320
box -36 -36 236 118
use ring_n_side  ring_n_side_12
timestamp 1
transform 1 0 1120 0 1 -162
box -36 -36 236 118
use ring_n_side  ring_n_side_13
timestamp 1
transform 1 0 1120 0 1 1320
box -36 -36 236 118
use ring_n_side  ring_n_side_14
timestamp 1
transform 1 0 1320 0 1 -162
box -36 -36 236 118
use ring_n_side  ring_n_side_15
timestamp 1
transform 1 0 1320 0 1 1320
box -36 -36 236 118
use ring_n_side  ring_n_side_16
timestamp 1
transform 1 0 1520 0 1 -162
box -36 -36 236 118
use ring_n_side  ring_n_side_17
timestamp 1
transform 1 0 1520 0 1 1320
box -36 -36 236 118
use ring_n_side  ring_n_side_18
timestamp 1
transform 1 0 1720 0 1 -162
box -36 -36 236 118
use ring_n_side  ring_n_side_19
timestamp 1
transform 1 0 1720 0 1 1320
box -36 -36 236 118
use ring_n_side  ring_n_side_20
timestamp 1
transform 0 1 -162 -1 0 120
box -36 -36 236 118
use ring_n_side  ring_n_side_21
timestamp 1
transform 0 1 1920 -1 0 120
box -36 -36 236 118
use ring_n_side  ring_n_side_22
timestamp 1
transform 0 1 -162 -1 0 320
box -36 -36 236 118
use ring_n_side  ring_n_side_23
timestamp 1
transform 0 1 1920 -1 0 320
box -36 -36 236 118
use ring_n_side  ring_n_side_24
timestamp 1
transform 0 1 -162 -1 0 520
box -36 -36 236 118
use ring_n_side  ring_n_side_25
timestamp 1
transform 0 1 1920 -1 0 520
box -36 -36 236 118
use ring_n_side  ring_n_side_26
timestamp 1
transform 0 1 -162 -1 0 720
box -36 -36 236 118
use ring_n_side  ring_n_side_27
timestamp 1
transform 0 1 1920 -1 0 720
box -36 -36 236 118
use ring_n_side  ring_n_side_28
timestamp 1
transform 0 1 -162 -1 0 920
box -36 -36 236 118
use ring_n_side  ring_n_side_29
timestamp 1
transform 0 1 1920 -1 0 920
box -36 -36 236 118
use ring_n_side  ring_n_side_30
timestamp 1
transform 0 1 -162 -1 0 1120
box -36 -36 236 118
use ring_n_side  ring_n_side_31
timestamp 1
transform 0 1 1920 -1 0 1120
box -36 -36 236 118
use ring_n_side  ring_n_side_32
timestamp 1
transform 0 1 -162 -1 0 1320
box -36 -36 236 118
use ring_n_side  ring_n_side_33
timestamp 1
transform 0 1 1920 -1 0 1320
box -36 -36 236 118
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
rlabel metal2 -162 40 -102 100 0 VDD
port 6 nsew
<< properties >>
string generator tiles/build.tcl from cells/ccp_p_abba.tcl
<< end >>
