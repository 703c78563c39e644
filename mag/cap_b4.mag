magic
tech sky130A
magscale 1 2
timestamp 1
<< via1 >>
rect -171 11017 -119 11069
rect -171 8551 -119 8603
rect -171 5797 -119 5849
rect -171 3043 -119 3095
rect -171 289 -119 341
<< metal2 >>
rect -186 11071 16992 11073
rect -186 11069 1120 11071
rect -186 11017 -171 11069
rect -119 11017 1120 11069
rect -186 11015 1120 11017
rect 1176 11015 3816 11071
rect 3872 11015 6112 11071
rect 6168 11015 8408 11071
rect 8464 11015 10704 11071
rect 10760 11015 13000 11071
rect 13056 11015 15296 11071
rect 15352 11015 16992 11071
rect -186 11013 16992 11015
rect -186 8605 16992 8607
rect -186 8603 1120 8605
rect -186 8551 -171 8603
rect -119 8551 1120 8603
rect -186 8549 1120 8551
rect 1176 8549 15296 8605
rect 15352 8549 16992 8605
rect -186 8547 16992 8549
rect 2696 8509 16992 8511
rect 2696 8453 6112 8509
rect 6168 8453 16604 8509
rect 16660 8453 16992 8509
rect 2696 8451 16992 8453
rect 2696 8413 16992 8415
rect 2696 8357 10704 8413
rect 10760 8357 16764 8413
rect 16820 8357 16992 8413
rect 2696 8355 16992 8357
rect 2696 8317 16992 8319
rect 2696 8261 3816 8317
rect 3872 8261 8408 8317
rect 8464 8261 13000 8317
rect 13056 8261 16924 8317
rect 16980 8261 16992 8317
rect 2696 8259 16992 8261
rect -186 5851 16992 5853
rect -186 5849 1120 5851
rect -186 5797 -171 5849
rect -119 5797 1120 5849
rect -186 5795 1120 5797
rect 1176 5795 15296 5851
rect 15352 5795 16992 5851
rect -186 5793 16992 5795
rect -186 5755 16992 5757
rect -186 5699 8408 5755
rect 8464 5699 16992 5755
rect -186 5697 16992 5699
rect 2696 5659 16992 5661
rect 2696 5603 6112 5659
rect 6168 5603 10704 5659
rect 10760 5603 16764 5659
rect 16820 5603 16992 5659
rect 2696 5601 16992 5603
rect 2696 5563 16992 5565
rect 2696 5507 3816 5563
rect 3872 5507 13000 5563
rect 13056 5507 16924 5563
rect 16980 5507 16992 5563
rect 2696 5505 16992 5507
rect -186 3097 16992 3099
rect -186 3095 1120 3097
rect -186 3043 -171 3095
rect -119 3043 1120 3095
rect -186 3041 1120 3043
rect 1176 3041 15296 3097
rect 15352 3041 16992 3097
rect -186 3039 16992 3041
rect -186 3001 16992 3003
rect -186 2945 10704 3001
rect 10760 2945 16604 3001
rect 16660 2945 16992 3001
rect -186 2943 16992 2945
rect -186 2905 16992 2907
rect -186 2849 6112 2905
rect 6168 2849 16764 2905
rect 16820 2849 16992 2905
rect -186 2847 16992 2849
rect -186 2809 16992 2811
rect -186 2753 3816 2809
rect 3872 2753 8408 2809
rect 8464 2753 13000 2809
rect 13056 2753 16924 2809
rect 16980 2753 16992 2809
rect -186 2751 16992 2753
rect -186 343 16992 345
rect -186 341 1120 343
rect -186 289 -171 341
rect -119 289 1120 341
rect -186 287 1120 289
rect 1176 287 3816 343
rect 3872 287 6112 343
rect 6168 287 8408 343
rect 8464 287 10704 343
rect 10760 287 13000 343
rect 13056 287 15296 343
rect 15352 287 16992 343
rect -186 285 16992 287
rect -186 108 2546 110
rect -186 52 2468 108
rect 2524 52 2546 108
rect -186 50 2546 52
<< via2 >>
rect 1120 11015 1176 11071
rect 3816 11015 3872 11071
rect 6112 11015 6168 11071
rect 8408 11015 8464 11071
rect 10704 11015 10760 11071
rect 13000 11015 13056 11071
rect 15296 11015 15352 11071
rect 1120 8549 1176 8605
rect 15296 8549 15352 8605
rect 6112 8453 6168 8509
rect 16604 8453 16660 8509
rect 10704 8357 10760 8413
rect 16764 8357 16820 8413
rect 3816 8261 3872 8317
rect 8408 8261 8464 8317
rect 13000 8261 13056 8317
rect 16924 8261 16980 8317
rect 1120 5795 1176 5851
rect 15296 5795 15352 5851
rect 8408 5699 8464 5755
rect 6112 5603 6168 5659
rect 10704 5603 10760 5659
rect 16764 5603 16820 5659
rect 3816 5507 3872 5563
rect 13000 5507 13056 5563
rect 16924 5507 16980 5563
rect 1120 3041 1176 3097
rect 15296 3041 15352 3097
rect 10704 2945 10760 3001
rect 16604 2945 16660 3001
rect 6112 2849 6168 2905
rect 16764 2849 16820 2905
rect 3816 2753 3872 2809
rect 8408 2753 8464 2809
rect 13000 2753 13056 2809
rect 16924 2753 16980 2809
rect 1120 287 1176 343
rect 3816 287 3872 343
rect 6112 287 6168 343
rect 8408 287 8464 343
rect 10704 287 10760 343
rect 13000 287 13056 343
rect 15296 287 15352 343
rect 2468 52 2524 108
<< metal3 >>
rect 1048 11165 1248 11233
rect 1048 11101 1116 11165
rect 1180 11101 1248 11165
rect 1048 11071 1248 11101
rect 1048 11015 1120 11071
rect 1176 11015 1248 11071
rect 1048 11005 1248 11015
rect 3744 11165 3944 11233
rect 3744 11101 3812 11165
rect 3876 11101 3944 11165
rect 3744 11071 3944 11101
rect 3744 11015 3816 11071
rect 3872 11015 3944 11071
rect 3744 11005 3944 11015
rect 6040 11165 6240 11233
rect 6040 11101 6108 11165
rect 6172 11101 6240 11165
rect 6040 11071 6240 11101
rect 6040 11015 6112 11071
rect 6168 11015 6240 11071
rect 6040 11005 6240 11015
rect 8336 11165 8536 11233
rect 8336 11101 8404 11165
rect 8468 11101 8536 11165
rect 8336 11071 8536 11101
rect 8336 11015 8408 11071
rect 8464 11015 8536 11071
rect 8336 11005 8536 11015
rect 10632 11165 10832 11233
rect 10632 11101 10700 11165
rect 10764 11101 10832 11165
rect 10632 11071 10832 11101
rect 10632 11015 10704 11071
rect 10760 11015 10832 11071
rect 10632 11005 10832 11015
rect 12928 11165 13128 11233
rect 12928 11101 12996 11165
rect 13060 11101 13128 11165
rect 12928 11071 13128 11101
rect 12928 11015 13000 11071
rect 13056 11015 13128 11071
rect 12928 11005 13128 11015
rect 15224 11165 15424 11233
rect 15224 11101 15292 11165
rect 15356 11101 15424 11165
rect 15224 11071 15424 11101
rect 15224 11015 15296 11071
rect 15352 11015 15424 11071
rect 15224 11005 15424 11015
rect 1048 8699 1248 8767
rect 1048 8635 1116 8699
rect 1180 8635 1248 8699
rect 1048 8605 1248 8635
rect 1048 8549 1120 8605
rect 1176 8549 1248 8605
rect 1048 8539 1248 8549
rect 3744 8317 3944 8767
rect 6040 8509 6240 8767
rect 6040 8453 6112 8509
rect 6168 8453 6240 8509
rect 6040 8443 6240 8453
rect 3744 8261 3816 8317
rect 3872 8261 3944 8317
rect 3744 8251 3944 8261
rect 8336 8317 8536 8767
rect 10632 8413 10832 8767
rect 10632 8357 10704 8413
rect 10760 8357 10832 8413
rect 10632 8347 10832 8357
rect 8336 8261 8408 8317
rect 8464 8261 8536 8317
rect 8336 8251 8536 8261
rect 12928 8317 13128 8767
rect 15224 8699 15424 8767
rect 15224 8635 15292 8699
rect 15356 8635 15424 8699
rect 15224 8605 15424 8635
rect 15224 8549 15296 8605
rect 15352 8549 15424 8605
rect 15224 8539 15424 8549
rect 12928 8261 13000 8317
rect 13056 8261 13128 8317
rect 12928 8251 13128 8261
rect 16592 8509 16672 8521
rect 16592 8453 16604 8509
rect 16660 8453 16672 8509
rect 1048 5945 1248 6013
rect 1048 5881 1116 5945
rect 1180 5881 1248 5945
rect 1048 5851 1248 5881
rect 1048 5795 1120 5851
rect 1176 5795 1248 5851
rect 1048 5785 1248 5795
rect 3744 5563 3944 6013
rect 6040 5659 6240 6013
rect 8336 5755 8536 6013
rect 8336 5699 8408 5755
rect 8464 5699 8536 5755
rect 8336 5689 8536 5699
rect 6040 5603 6112 5659
rect 6168 5603 6240 5659
rect 6040 5593 6240 5603
rect 10632 5659 10832 6013
rect 10632 5603 10704 5659
rect 10760 5603 10832 5659
rect 10632 5593 10832 5603
rect 3744 5507 3816 5563
rect 3872 5507 3944 5563
rect 3744 5497 3944 5507
rect 12928 5563 13128 6013
rect 15224 5945 15424 6013
rect 15224 5881 15292 5945
rect 15356 5881 15424 5945
rect 15224 5851 15424 5881
rect 15224 5795 15296 5851
rect 15352 5795 15424 5851
rect 15224 5785 15424 5795
rect 12928 5507 13000 5563
rect 13056 5507 13128 5563
rect 12928 5497 13128 5507
rect 1048 3191 1248 3259
rect 1048 3127 1116 3191
rect 1180 3127 1248 3191
rect 1048 3097 1248 3127
rect 1048 3041 1120 3097
rect 1176 3041 1248 3097
rect 1048 3031 1248 3041
rect 3744 2809 3944 3259
rect 6040 2905 6240 3259
rect 6040 2849 6112 2905
rect 6168 2849 6240 2905
rect 6040 2839 6240 2849
rect 3744 2753 3816 2809
rect 3872 2753 3944 2809
rect 3744 2743 3944 2753
rect 8336 2809 8536 3259
rect 10632 3001 10832 3259
rect 10632 2945 10704 3001
rect 10760 2945 10832 3001
rect 10632 2935 10832 2945
rect 8336 2753 8408 2809
rect 8464 2753 8536 2809
rect 8336 2743 8536 2753
rect 12928 2809 13128 3259
rect 15224 3191 15424 3259
rect 15224 3127 15292 3191
rect 15356 3127 15424 3191
rect 15224 3097 15424 3127
rect 15224 3041 15296 3097
rect 15352 3041 15424 3097
rect 15224 3031 15424 3041
rect 16592 3001 16672 8453
rect 16592 2945 16604 3001
rect 16660 2945 16672 3001
rect 16592 2933 16672 2945
rect 16752 8413 16832 8425
rect 16752 8357 16764 8413
rect 16820 8357 16832 8413
rect 16752 5659 16832 8357
rect 16752 5603 16764 5659
rect 16820 5603 16832 5659
rect 16752 2905 16832 5603
rect 16752 2849 16764 2905
rect 16820 2849 16832 2905
rect 16752 2837 16832 2849
rect 16912 8317 16992 8329
rect 16912 8261 16924 8317
rect 16980 8261 16992 8317
rect 16912 5563 16992 8261
rect 16912 5507 16924 5563
rect 16980 5507 16992 5563
rect 12928 2753 13000 2809
rect 13056 2753 13128 2809
rect 12928 2743 13128 2753
rect 16912 2809 16992 5507
rect 16912 2753 16924 2809
rect 16980 2753 16992 2809
rect 16912 2741 16992 2753
rect 1048 437 1248 505
rect 1048 373 1116 437
rect 1180 373 1248 437
rect 1048 343 1248 373
rect 1048 287 1120 343
rect 1176 287 1248 343
rect 1048 277 1248 287
rect 3744 437 3944 505
rect 3744 373 3812 437
rect 3876 373 3944 437
rect 3744 343 3944 373
rect 3744 287 3816 343
rect 3872 287 3944 343
rect 3744 277 3944 287
rect 6040 437 6240 505
rect 6040 373 6108 437
rect 6172 373 6240 437
rect 6040 343 6240 373
rect 6040 287 6112 343
rect 6168 287 6240 343
rect 6040 277 6240 287
rect 8336 437 8536 505
rect 8336 373 8404 437
rect 8468 373 8536 437
rect 8336 343 8536 373
rect 8336 287 8408 343
rect 8464 287 8536 343
rect 8336 277 8536 287
rect 10632 437 10832 505
rect 10632 373 10700 437
rect 10764 373 10832 437
rect 10632 343 10832 373
rect 10632 287 10704 343
rect 10760 287 10832 343
rect 10632 277 10832 287
rect 12928 437 13128 505
rect 12928 373 12996 437
rect 13060 373 13128 437
rect 12928 343 13128 373
rect 12928 287 13000 343
rect 13056 287 13128 343
rect 12928 277 13128 287
rect 15224 437 15424 505
rect 15224 373 15292 437
rect 15356 373 15424 437
rect 15224 343 15424 373
rect 15224 287 15296 343
rect 15352 287 15424 343
rect 15224 277 15424 287
rect 2446 192 2546 205
rect 2446 128 2464 192
rect 2528 128 2546 192
rect 2446 108 2546 128
rect 2446 52 2468 108
rect 2524 52 2546 108
rect 2446 40 2546 52
<< via3 >>
rect 1116 11101 1180 11165
rect 3812 11101 3876 11165
rect 6108 11101 6172 11165
rect 8404 11101 8468 11165
rect 10700 11101 10764 11165
rect 12996 11101 13060 11165
rect 15292 11101 15356 11165
rect 1116 8635 1180 8699
rect 15292 8635 15356 8699
rect 1116 5881 1180 5945
rect 15292 5881 15356 5945
rect 1116 3127 1180 3191
rect 15292 3127 15356 3191
rect 1116 373 1180 437
rect 3812 373 3876 437
rect 6108 373 6172 437
rect 8404 373 8468 437
rect 10700 373 10764 437
rect 12996 373 13060 437
rect 15292 373 15356 437
rect 2464 128 2528 192
<< metal4 >>
rect 1103 11165 1193 11981
rect 1103 11101 1116 11165
rect 1180 11101 1193 11165
rect 1103 11088 1193 11101
rect 3799 11165 3889 11981
rect 3799 11101 3812 11165
rect 3876 11101 3889 11165
rect 3799 11088 3889 11101
rect 6095 11165 6185 11981
rect 6095 11101 6108 11165
rect 6172 11101 6185 11165
rect 6095 11088 6185 11101
rect 8391 11165 8481 11981
rect 8391 11101 8404 11165
rect 8468 11101 8481 11165
rect 8391 11088 8481 11101
rect 10687 11165 10777 11981
rect 10687 11101 10700 11165
rect 10764 11101 10777 11165
rect 10687 11088 10777 11101
rect 12983 11165 13073 11981
rect 12983 11101 12996 11165
rect 13060 11101 13073 11165
rect 12983 11088 13073 11101
rect 15279 11165 15369 11981
rect 15279 11101 15292 11165
rect 15356 11101 15369 11165
rect 15279 11088 15369 11101
rect 2396 9635 14176 9835
rect 1103 8699 1193 9515
rect 1103 8635 1116 8699
rect 1180 8635 1193 8699
rect 1103 8622 1193 8635
rect 2396 7081 2596 9635
rect 15279 8699 15369 9515
rect 15279 8635 15292 8699
rect 15356 8635 15369 8699
rect 15279 8622 15369 8635
rect 2396 6881 14176 7081
rect 1103 5945 1193 6761
rect 1103 5881 1116 5945
rect 1180 5881 1193 5945
rect 1103 5868 1193 5881
rect 2396 4327 2596 6881
rect 15279 5945 15369 6761
rect 15279 5881 15292 5945
rect 15356 5881 15369 5945
rect 15279 5868 15369 5881
rect 2396 4127 14176 4327
rect 1103 3191 1193 4007
rect 1103 3127 1116 3191
rect 1180 3127 1193 3191
rect 1103 3114 1193 3127
rect 1103 437 1193 1253
rect 1103 373 1116 437
rect 1180 373 1193 437
rect 1103 360 1193 373
rect 2396 192 2596 4127
rect 15279 3191 15369 4007
rect 15279 3127 15292 3191
rect 15356 3127 15369 3191
rect 15279 3114 15369 3127
rect 3799 437 3889 1253
rect 3799 373 3812 437
rect 3876 373 3889 437
rect 3799 360 3889 373
rect 6095 437 6185 1253
rect 6095 373 6108 437
rect 6172 373 6185 437
rect 6095 360 6185 373
rect 8391 437 8481 1253
rect 8391 373 8404 437
rect 8468 373 8481 437
rect 8391 360 8481 373
rect 10687 437 10777 1253
rect 10687 373 10700 437
rect 10764 373 10777 437
rect 10687 360 10777 373
rect 12983 437 13073 1253
rect 12983 373 12996 437
rect 13060 373 13073 437
rect 12983 360 13073 373
rect 15279 437 15369 1253
rect 15279 373 15292 437
rect 15356 373 15369 437
rect 15279 360 15369 373
rect 2396 128 2464 192
rect 2528 128 2596 192
rect 2396 115 2596 128
use mim_u  mim_u_0
timestamp 1
transform 1 0 148 0 1 473
box -28 -28 2028 2028
use mim_u  mim_u_1
timestamp 1
transform 1 0 2844 0 1 473
box -28 -28 2028 2028
use mim_u  mim_u_2
timestamp 1
transform 1 0 5140 0 1 473
box -28 -28 2028 2028
use mim_u  mim_u_3
timestamp 1
transform 1 0 7436 0 1 473
box -28 -28 2028 2028
use mim_u  mim_u_4
timestamp 1
transform 1 0 9732 0 1 473
box -28 -28 2028 2028
use mim_u  mim_u_5
timestamp 1
transform 1 0 12028 0 1 473
box -28 -28 2028 2028
use mim_u  mim_u_6
timestamp 1
transform 1 0 14324 0 1 473
box -28 -28 2028 2028
use mim_u  mim_u_7
timestamp 1
transform 1 0 148 0 1 3227
box -28 -28 2028 2028
use mim_u  mim_u_8
timestamp 1
transform 1 0 2844 0 1 3227
box -28 -28 2028 2028
use mim_u  mim_u_9
timestamp 1
transform 1 0 5140 0 1 3227
box -28 -28 2028 2028
use mim_u  mim_u_10
timestamp 1
transform 1 0 7436 0 1 3227
box -28 -28 2028 2028
use mim_u  mim_u_11
timestamp 1
transform 1 0 9732 0 1 3227
box -28 -28 2028 2028
use mim_u  mim_u_12
timestamp 1
transform 1 0 12028 0 1 3227
box -28 -28 2028 2028
use mim_u  mim_u_13
timestamp 1
transform 1 0 14324 0 1 3227
box -28 -28 2028 2028
use mim_u  mim_u_14
timestamp 1
transform 1 0 148 0 1 5981
box -28 -28 2028 2028
use mim_u  mim_u_15
timestamp 1
transform 1 0 2844 0 1 5981
box -28 -28 2028 2028
use mim_u  mim_u_16
timestamp 1
transform 1 0 5140 0 1 5981
box -28 -28 2028 2028
use mim_u  mim_u_17
timestamp 1
transform 1 0 7436 0 1 5981
box -28 -28 2028 2028
use mim_u  mim_u_18
timestamp 1
transform 1 0 9732 0 1 5981
box -28 -28 2028 2028
use mim_u  mim_u_19
timestamp 1
transform 1 0 12028 0 1 5981
box -28 -28 2028 2028
use mim_u  mim_u_20
timestamp 1
transform 1 0 14324 0 1 5981
box -28 -28 2028 2028
use mim_u  mim_u_21
timestamp 1
transform 1 0 148 0 1 8735
box -28 -28 2028 2028
use mim_u  mim_u_22
timestamp 1
transform 1 0 2844 0 1 8735
box -28 -28 2028 2028
use mim_u  mim_u_23
timestamp 1
transform 1 0 5140 0 1 8735
box -28 -28 2028 2028
use mim_u  mim_u_24
timestamp 1
transform 1 0 7436 0 1 8735
box -28 -28 2028 2028
use mim_u  mim_u_25
timestamp 1
transform 1 0 9732 0 1 8735
box -28 -28 2028 2028
use mim_u  mim_u_26
timestamp 1
transform 1 0 12028 0 1 8735
box -28 -28 2028 2028
use mim_u  mim_u_27
timestamp 1
transform 1 0 14324 0 1 8735
box -28 -28 2028 2028
use mim_u  mim_u_28
timestamp 1
transform 1 0 148 0 1 11201
box -28 -28 2028 2028
use mim_u  mim_u_29
timestamp 1
transform 1 0 2844 0 1 11201
box -28 -28 2028 2028
use mim_u  mim_u_30
timestamp 1
transform 1 0 5140 0 1 11201
box -28 -28 2028 2028
use mim_u  mim_u_31
timestamp 1
transform 1 0 7436 0 1 11201
box -28 -28 2028 2028
use mim_u  mim_u_32
timestamp 1
transform 1 0 9732 0 1 11201
box -28 -28 2028 2028
use mim_u  mim_u_33
timestamp 1
transform 1 0 12028 0 1 11201
box -28 -28 2028 2028
use mim_u  mim_u_34
timestamp 1
transform 1 0 14324 0 1 11201
box -28 -28 2028 2028
use ring_p_corner  ring_p_corner_0
timestamp 1
transform 1 0 -186 0 1 -247
box 0 0 82 82
use ring_p_corner  ring_p_corner_1
timestamp 1
transform 1 0 -186 0 1 13435
box 0 0 82 82
use ring_p_corner  ring_p_corner_2
timestamp 1
transform 1 0 17096 0 1 -247
box 0 0 82 82
use ring_p_corner  ring_p_corner_3
timestamp 1
transform 1 0 17096 0 1 13435
box 0 0 82 82
use ring_p_side  ring_p_side_0
timestamp 1
transform 1 0 -104 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_1
timestamp 1
transform 1 0 -104 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_2
timestamp 1
transform 1 0 96 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_3
timestamp 1
transform 1 0 96 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_4
timestamp 1
transform 1 0 296 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_5
timestamp 1
transform 1 0 296 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_6
timestamp 1
transform 1 0 496 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_7
timestamp 1
transform 1 0 496 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_8
timestamp 1
transform 1 0 696 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_9
timestamp 1
transform 1 0 696 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_10
timestamp 1
transform 1 0 896 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_11
timestamp 1
transform 1 0 896 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_12
timestamp 1
transform 1 0 1096 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_13
timestamp 1
transform 1 0 1096 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_14
timestamp 1
transform 1 0 1296 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_15
timestamp 1
transform 1 0 1296 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_16
timestamp 1
transform 1 0 1496 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_17
timestamp 1
transform 1 0 1496 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_18
timestamp 1
transform 1 0 1696 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_19
timestamp 1
transform 1 0 1696 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_20
timestamp 1
transform 1 0 1896 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_21
timestamp 1
transform 1 0 1896 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_22
timestamp 1
transform 1 0 2096 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_23
timestamp 1
transform 1 0 2096 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_24
timestamp 1
transform 1 0 2296 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_25
timestamp 1
transform 1 0 2296 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_26
timestamp 1
transform 1 0 2496 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_27
timestamp 1
transform 1 0 2496 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_28
timestamp 1
transform 1 0 2696 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_29
timestamp 1
transform 1 0 2696 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_30
timestamp 1
transform 1 0 2896 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_31
timestamp 1
transform 1 0 2896 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_32
timestamp 1
transform 1 0 3096 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_33
timestamp 1
transform 1 0 3096 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_34
timestamp 1
transform 1 0 3296 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_35
timestamp 1
transform 1 0 3296 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_36
timestamp 1
transform 1 0 3496 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_37
timestamp 1
transform 1 0 3496 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_38
timestamp 1
transform 1 0 3696 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_39
timestamp 1
transform 1 0 3696 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_40
timestamp 1
transform 1 0 3896 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_41
timestamp 1
transform 1 0 3896 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_42
timestamp 1
transform 1 0 4096 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_43
timestamp 1
transform 1 0 4096 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_44
timestamp 1
transform 1 0 4296 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_45
timestamp 1
transform 1 0 4296 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_46
timestamp 1
transform 1 0 4496 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_47
timestamp 1
transform 1 0 4496 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_48
timestamp 1
transform 1 0 4696 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_49
timestamp 1
transform 1 0 4696 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_50
timestamp 1
transform 1 0 4896 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_51
timestamp 1
transform 1 0 4896 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_52
timestamp 1
transform 1 0 5096 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_53
timestamp 1
transform 1 0 5096 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_54
timestamp 1
transform 1 0 5296 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_55
timestamp 1
transform 1 0 5296 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_56
timestamp 1
transform 1 0 5496 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_57
timestamp 1
transform 1 0 5496 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_58
timestamp 1
transform 1 0 5696 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_59
timestamp 1
transform 1 0 5696 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_60
timestamp 1
transform 1 0 5896 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_61
timestamp 1
transform 1 0 5896 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_62
timestamp 1
transform 1 0 6096 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_63
timestamp 1
transform 1 0 6096 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_64
timestamp 1
transform 1 0 6296 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_65
timestamp 1
transform 1 0 6296 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_66
timestamp 1
transform 1 0 6496 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_67
timestamp 1
transform 1 0 6496 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_68
timestamp 1
transform 1 0 6696 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_69
timestamp 1
transform 1 0 6696 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_70
timestamp 1
transform 1 0 6896 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_71
timestamp 1
transform 1 0 6896 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_72
timestamp 1
transform 1 0 7096 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_73
timestamp 1
transform 1 0 7096 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_74
timestamp 1
transform 1 0 7296 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_75
timestamp 1
transform 1 0 7296 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_76
timestamp 1
transform 1 0 7496 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_77
timestamp 1
transform 1 0 7496 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_78
timestamp 1
transform 1 0 7696 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_79
timestamp 1
transform 1 0 7696 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_80
timestamp 1
transform 1 0 7896 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_81
timestamp 1
transform 1 0 7896 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_82
timestamp 1
transform 1 0 8096 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_83
timestamp 1
transform 1 0 8096 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_84
timestamp 1
transform 1 0 8296 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_85
timestamp 1
transform 1 0 8296 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_86
timestamp 1
transform 1 0 8496 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_87
timestamp 1
transform 1 0 8496 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_88
timestamp 1
transform 1 0 8696 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_89
timestamp 1
transform 1 0 8696 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_90
timestamp 1
transform 1 0 8896 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_91
timestamp 1
transform 1 0 8896 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_92
timestamp 1
transform 1 0 9096 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_93
timestamp 1
transform 1 0 9096 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_94
timestamp 1
transform 1 0 9296 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_95
timestamp 1
transform 1 0 9296 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_96
timestamp 1
transform 1 0 9496 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_97
timestamp 1
transform 1 0 9496 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_98
timestamp 1
transform 1 0 9696 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_99
timestamp 1
transform 1 0 9696 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_100
timestamp 1
transform 1 0 9896 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_101
timestamp 1
transform 1 0 9896 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_102
timestamp 1
transform 1 0 10096 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_103
timestamp 1
transform 1 0 10096 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_104
timestamp 1
transform 1 0 10296 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_105
timestamp 1
transform 1 0 10296 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_106
timestamp 1
transform 1 0 10496 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_107
timestamp 1
transform 1 0 10496 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_108
timestamp 1
transform 1 0 10696 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_109
timestamp 1
transform 1 0 10696 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_110
timestamp 1
transform 1 0 10896 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_111
timestamp 1
transform 1 0 10896 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_112
timestamp 1
transform 1 0 11096 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_113
timestamp 1
transform 1 0 11096 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_114
timestamp 1
transform 1 0 11296 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_115
timestamp 1
transform 1 0 11296 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_116
timestamp 1
transform 1 0 11496 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_117
timestamp 1
transform 1 0 11496 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_118
timestamp 1
transform 1 0 11696 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_119
timestamp 1
transform 1 0 11696 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_120
timestamp 1
transform 1 0 11896 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_121
timestamp 1
transform 1 0 11896 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_122
timestamp 1
transform 1 0 12096 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_123
timestamp 1
transform 1 0 12096 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_124
timestamp 1
transform 1 0 12296 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_125
timestamp 1
transform 1 0 12296 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_126
timestamp 1
transform 1 0 12496 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_127
timestamp 1
transform 1 0 12496 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_128
timestamp 1
transform 1 0 12696 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_129
timestamp 1
transform 1 0 12696 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_130
timestamp 1
transform 1 0 12896 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_131
timestamp 1
transform 1 0 12896 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_132
timestamp 1
transform 1 0 13096 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_133
timestamp 1
transform 1 0 13096 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_134
timestamp 1
transform 1 0 13296 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_135
timestamp 1
transform 1 0 13296 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_136
timestamp 1
transform 1 0 13496 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_137
timestamp 1
transform 1 0 13496 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_138
timestamp 1
transform 1 0 13696 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_139
timestamp 1
transform 1 0 13696 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_140
timestamp 1
transform 1 0 13896 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_141
timestamp 1
transform 1 0 13896 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_142
timestamp 1
transform 1 0 14096 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_143
timestamp 1
transform 1 0 14096 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_144
timestamp 1
transform 1 0 14296 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_145
timestamp 1
transform 1 0 14296 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_146
timestamp 1
transform 1 0 14496 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_147
timestamp 1
transform 1 0 14496 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_148
timestamp 1
transform 1 0 14696 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_149
timestamp 1
transform 1 0 14696 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_150
timestamp 1
transform 1 0 14896 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_151
timestamp 1
transform 1 0 14896 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_152
timestamp 1
transform 1 0 15096 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_153
timestamp 1
transform 1 0 15096 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_154
timestamp 1
transform 1 0 15296 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_155
timestamp 1
transform 1 0 15296 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_156
timestamp 1
transform 1 0 15496 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_157
timestamp 1
transform 1 0 15496 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_158
timestamp 1
transform 1 0 15696 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_159
timestamp 1
transform 1 0 15696 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_160
timestamp 1
transform 1 0 15896 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_161
timestamp 1
transform 1 0 15896 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_162
timestamp 1
transform 1 0 16096 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_163
timestamp 1
transform 1 0 16096 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_164
timestamp 1
transform 1 0 16296 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_165
timestamp 1
transform 1 0 16296 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_166
timestamp 1
transform 1 0 16496 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_167
timestamp 1
transform 1 0 16496 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_168
timestamp 1
transform 1 0 16696 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_169
timestamp 1
transform 1 0 16696 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_170
timestamp 1
transform 1 0 16896 0 1 -247
box 0 0 200 82
use ring_p_side  ring_p_side_171
timestamp 1
transform 1 0 16896 0 1 13435
box 0 0 200 82
use ring_p_side  ring_p_side_172
timestamp 1
transform 0 1 -186 -1 0 35
box 0 0 200 82
use ring_p_side  ring_p_side_173
timestamp 1
transform 0 1 17096 -1 0 35
box 0 0 200 82
use ring_p_side  ring_p_side_174
timestamp 1
transform 0 1 -186 -1 0 235
box 0 0 200 82
use ring_p_side  ring_p_side_175
timestamp 1
transform 0 1 17096 -1 0 235
box 0 0 200 82
use ring_p_side  ring_p_side_176
timestamp 1
transform 0 1 -186 -1 0 435
box 0 0 200 82
use ring_p_side  ring_p_side_177
timestamp 1
transform 0 1 17096 -1 0 435
box 0 0 200 82
use ring_p_side  ring_p_side_178
timestamp 1
transform 0 1 -186 -1 0 635
box 0 0 200 82
use ring_p_side  ring_p_side_179
timestamp 1
transform 0 1 17096 -1 0 635
box 0 0 200 82
use ring_p_side  ring_p_side_180
timestamp 1
transform 0 1 -186 -1 0 835
box 0 0 200 82
use ring_p_side  ring_p_side_181
timestamp 1
transform 0 1 17096 -1 0 835
box 0 0 200 82
use ring_p_side  ring_p_side_182
timestamp 1
transform 0 1 -186 -1 0 1035
box 0 0 200 82
use ring_p_side  ring_p_side_183
timestamp 1
transform 0 1 17096 -1 0 1035
box 0 0 200 82
use ring_p_side  ring_p_side_184
timestamp 1
transform 0 1 -186 -1 0 1235
box 0 0 200 82
use ring_p_side  ring_p_side_185
timestamp 1
transform 0 1 17096 -1 0 1235
box 0 0 200 82
use ring_p_side  ring_p_side_186
timestamp 1
transform 0 1 -186 -1 0 1435
box 0 0 200 82
use ring_p_side  ring_p_side_187
timestamp 1
transform 0 1 17096 -1 0 1435
box 0 0 200 82
use ring_p_side  ring_p_side_188
timestamp 1
transform 0 1 -186 -1 0 1635
box 0 0 200 82
use ring_p_side  ring_p_side_189
timestamp 1
transform 0 1 17096 -1 0 1635
box 0 0 200 82
use ring_p_side  ring_p_side_190
timestamp 1
transform 0 1 -186 -1 0 1835
box 0 0 200 82
use ring_p_side  ring_p_side_191
timestamp 1
transform 0 1 17096 -1 0 1835
box 0 0 200 82
use ring_p_side  ring_p_side_192
timestamp 1
transform 0 1 -186 -1 0 2035
box 0 0 200 82
use ring_p_side  ring_p_side_193
timestamp 1
transform 0 1 17096 -1 0 2035
box 0 0 200 82
use ring_p_side  ring_p_side_194
timestamp 1
transform 0 1 -186 -1 0 2235
box 0 0 200 82
use ring_p_side  ring_p_side_195
timestamp 1
transform 0 1 17096 -1 0 2235
box 0 0 200 82
use ring_p_side  ring_p_side_196
timestamp 1
transform 0 1 -186 -1 0 2435
box 0 0 200 82
use ring_p_side  ring_p_side_197
timestamp 1
transform 0 1 17096 -1 0 2435
box 0 0 200 82
use ring_p_side  ring_p_side_198
timestamp 1
transform 0 1 -186 -1 0 2635
box 0 0 200 82
use ring_p_side  ring_p_side_199
timestamp 1
transform 0 1 17096 -1 0 2635
box 0 0 200 82
use ring_p_side  ring_p_side_200
timestamp 1
transform 0 1 -186 -1 0 2835
box 0 0 200 82
use ring_p_side  ring_p_side_201
timestamp 1
transform 0 1 17096 -1 0 2835
box 0 0 200 82
use ring_p_side  ring_p_side_202
timestamp 1
transform 0 1 -186 -1 0 3035
box 0 0 200 82
use ring_p_side  ring_p_side_203
timestamp 1
transform 0 1 17096 -1 0 3035
box 0 0 200 82
use ring_p_side  ring_p_side_204
timestamp 1
transform 0 1 -186 -1 0 3235
box 0 0 200 82
use ring_p_side  ring_p_side_205
timestamp 1
transform 0 1 17096 -1 0 3235
box 0 0 200 82
use ring_p_side  ring_p_side_206
timestamp 1
transform 0 1 -186 -1 0 3435
box 0 0 200 82
use ring_p_side  ring_p_side_207
timestamp 1
transform 0 1 17096 -1 0 3435
box 0 0 200 82
use ring_p_side  ring_p_side_208
timestamp 1
transform 0 1 -186 -1 0 3635
box 0 0 200 82
use ring_p_side  ring_p_side_209
timestamp 1
transform 0 1 17096 -1 0 3635
box 0 0 200 82
use ring_p_side  ring_p_side_210
timestamp 1
transform 0 1 -186 -1 0 3835
box 0 0 200 82
use ring_p_side  ring_p_side_211
timestamp 1
transform 0 1 17096 -1 0 3835
box 0 0 200 82
use ring_p_side  ring_p_side_212
timestamp 1
transform 0 1 -186 -1 0 4035
box 0 0 200 82
use ring_p_side  ring_p_side_213
timestamp 1
transform 0 1 17096 -1 0 4035
box 0 0 200 82
use ring_p_side  ring_p_side_214
timestamp 1
transform 0 1 -186 -1 0 4235
box 0 0 200 82
use ring_p_side  ring_p_side_215
timestamp 1
transform 0 1 17096 -1 0 4235
box 0 0 200 82
use ring_p_side  ring_p_side_216
timestamp 1
transform 0 1 -186 -1 0 4435
box 0 0 200 82
use ring_p_side  ring_p_side_217
timestamp 1
transform 0 1 17096 -1 0 4435
box 0 0 200 82
use ring_p_side  ring_p_side_218
timestamp 1
transform 0 1 -186 -1 0 4635
box 0 0 200 82
use ring_p_side  ring_p_side_219
timestamp 1
transform 0 1 17096 -1 0 4635
box 0 0 200 82
use ring_p_side  ring_p_side_220
timestamp 1
transform 0 1 -186 -1 0 4835
box 0 0 200 82
use ring_p_side  ring_p_side_221
timestamp 1
transform 0 1 17096 -1 0 4835
box 0 0 200 82
use ring_p_side  ring_p_side_222
timestamp 1
transform 0 1 -186 -1 0 5035
box 0 0 200 82
use ring_p_side  ring_p_side_223
timestamp 1
transform 0 1 17096 -1 0 5035
box 0 0 200 82
use ring_p_side  ring_p_side_224
timestamp 1
transform 0 1 -186 -1 0 5235
box 0 0 200 82
use ring_p_side  ring_p_side_225
timestamp 1
transform 0 1 17096 -1 0 5235
box 0 0 200 82
use ring_p_side  ring_p_side_226
timestamp 1
transform 0 1 -186 -1 0 5435
box 0 0 200 82
use ring_p_side  ring_p_side_227
timestamp 1
transform 0 1 17096 -1 0 5435
box 0 0 200 82
use ring_p_side  ring_p_side_228
timestamp 1
transform 0 1 -186 -1 0 5635
box 0 0 200 82
use ring_p_side  ring_p_side_229
timestamp 1
transform 0 1 17096 -1 0 5635
box 0 0 200 82
use ring_p_side  ring_p_side_230
timestamp 1
transform 0 1 -186 -1 0 5835
box 0 0 200 82
use ring_p_side  ring_p_side_231
timestamp 1
transform 0 1 17096 -1 0 5835
box 0 0 200 82
use ring_p_side  ring_p_side_232
timestamp 1
transform 0 1 -186 -1 0 6035
box 0 0 200 82
use ring_p_side  ring_p_side_233
timestamp 1
transform 0 1 17096 -1 0 6035
box 0 0 200 82
use ring_p_side  ring_p_side_234
timestamp 1
transform 0 1 -186 -1 0 6235
box 0 0 200 82
use ring_p_side  ring_p_side_235
timestamp 1
transform 0 1 17096 -1 0 6235
box 0 0 200 82
use ring_p_side  ring_p_side_236
timestamp 1
transform 0 1 -186 -1 0 6435
box 0 0 200 82
use ring_p_side  ring_p_side_237
timestamp 1
transform 0 1 17096 -1 0 6435
box 0 0 200 82
use ring_p_side  ring_p_side_238
timestamp 1
transform 0 1 -186 -1 0 6635
box 0 0 200 82
use ring_p_side  ring_p_side_239
timestamp 1
transform 0 1 17096 -1 0 6635
box 0 0 200 82
use ring_p_side  ring_p_side_240
timestamp 1
transform 0 1 -186 -1 0 6835
box 0 0 200 82
use ring_p_side  ring_p_side_241
timestamp 1
transform 0 1 17096 -1 0 6835
box 0 0 200 82
use ring_p_side  ring_p_side_242
timestamp 1
transform 0 1 -186 -1 0 7035
box 0 0 200 82
use ring_p_side  ring_p_side_243
timestamp 1
transform 0 1 17096 -1 0 7035
box 0 0 200 82
use ring_p_side  ring_p_side_244
timestamp 1
transform 0 1 -186 -1 0 7235
box 0 0 200 82
use ring_p_side  ring_p_side_245
timestamp 1
transform 0 1 17096 -1 0 7235
box 0 0 200 82
use ring_p_side  ring_p_side_246
timestamp 1
transform 0 1 -186 -1 0 7435
box 0 0 200 82
use ring_p_side  ring_p_side_247
timestamp 1
transform 0 1 17096 -1 0 7435
box 0 0 200 82
use ring_p_side  ring_p_side_248
timestamp 1
transform 0 1 -186 -1 0 7635
box 0 0 200 82
use ring_p_side  ring_p_side_249
timestamp 1
transform 0 1 17096 -1 0 7635
box 0 0 200 82
use ring_p_side  ring_p_side_250
timestamp 1
transform 0 1 -186 -1 0 7835
box 0 0 200 82
use ring_p_side  ring_p_side_251
timestamp 1
transform 0 1 17096 -1 0 7835
box 0 0 200 82
use ring_p_side  ring_p_side_252
timestamp 1
transform 0 1 -186 -1 0 8035
box 0 0 200 82
use ring_p_side  ring_p_side_253
timestamp 1
transform 0 1 17096 -1 0 8035
box 0 0 200 82
use ring_p_side  ring_p_side_254
timestamp 1
transform 0 1 -186 -1 0 8235
box 0 0 200 82
use ring_p_side  ring_p_side_255
timestamp 1
transform 0 1 17096 -1 0 8235
box 0 0 200 82
use ring_p_side  ring_p_side_256
timestamp 1
transform 0 1 -186 -1 0 8435
box 0 0 200 82
use ring_p_side  ring_p_side_257
timestamp 1
transform 0 1 17096 -1 0 8435
box 0 0 200 82
use ring_p_side  ring_p_side_258
timestamp 1
transform 0 1 -186 -1 0 8635
box 0 0 200 82
use ring_p_side  ring_p_side_259
timestamp 1
transform 0 1 17096 -1 0 8635
box 0 0 200 82
use ring_p_side  ring_p_side_260
timestamp 1
transform 0 1 -186 -1 0 8835
box 0 0 200 82
use ring_p_side  ring_p_side_261
timestamp 1
transform 0 1 17096 -1 0 8835
box 0 0 200 82
use ring_p_side  ring_p_side_262
timestamp 1
transform 0 1 -186 -1 0 9035
box 0 0 200 82
use ring_p_side  ring_p_side_263
timestamp 1
transform 0 1 17096 -1 0 9035
box 0 0 200 82
use ring_p_side  ring_p_side_264
timestamp 1
transform 0 1 -186 -1 0 9235
box 0 0 200 82
use ring_p_side  ring_p_side_265
timestamp 1
transform 0 1 17096 -1 0 9235
box 0 0 200 82
use ring_p_side  ring_p_side_266
timestamp 1
transform 0 1 -186 -1 0 9435
box 0 0 200 82
use ring_p_side  ring_p_side_267
timestamp 1
transform 0 1 17096 -1 0 9435
box 0 0 200 82
use ring_p_side  ring_p_side_268
timestamp 1
transform 0 1 -186 -1 0 9635
box 0 0 200 82
use ring_p_side  ring_p_side_269
timestamp 1
transform 0 1 17096 -1 0 9635
box 0 0 200 82
use ring_p_side  ring_p_side_270
timestamp 1
transform 0 1 -186 -1 0 9835
box 0 0 200 82
use ring_p_side  ring_p_side_271
timestamp 1
transform 0 1 17096 -1 0 9835
box 0 0 200 82
use ring_p_side  ring_p_side_272
timestamp 1
transform 0 1 -186 -1 0 10035
box 0 0 200 82
use ring_p_side  ring_p_side_273
timestamp 1
transform 0 1 17096 -1 0 10035
box 0 0 200 82
use ring_p_side  ring_p_side_274
timestamp 1
transform 0 1 -186 -1 0 10235
box 0 0 200 82
use ring_p_side  ring_p_side_275
timestamp 1
transform 0 1 17096 -1 0 10235
box 0 0 200 82
use ring_p_side  ring_p_side_276
timestamp 1
transform 0 1 -186 -1 0 10435
box 0 0 200 82
use ring_p_side  ring_p_side_277
timestamp 1
transform 0 1 17096 -1 0 10435
box 0 0 200 82
use ring_p_side  ring_p_side_278
timestamp 1
transform 0 1 -186 -1 0 10635
box 0 0 200 82
use ring_p_side  ring_p_side_279
timestamp 1
transform 0 1 17096 -1 0 10635
box 0 0 200 82
use ring_p_side  ring_p_side_280
timestamp 1
transform 0 1 -186 -1 0 10835
box 0 0 200 82
use ring_p_side  ring_p_side_281
timestamp 1
transform 0 1 17096 -1 0 10835
box 0 0 200 82
use ring_p_side  ring_p_side_282
timestamp 1
transform 0 1 -186 -1 0 11035
box 0 0 200 82
use ring_p_side  ring_p_side_283
timestamp 1
transform 0 1 17096 -1 0 11035
box 0 0 200 82
use ring_p_side  ring_p_side_284
timestamp 1
transform 0 1 -186 -1 0 11235
box 0 0 200 82
use ring_p_side  ring_p_side_285
timestamp 1
transform 0 1 17096 -1 0 11235
box 0 0 200 82
use ring_p_side  ring_p_side_286
timestamp 1
transform 0 1 -186 -1 0 11435
box 0 0 200 82
use ring_p_side  ring_p_side_287
timestamp 1
transform 0 1 17096 -1 0 11435
box 0 0 200 82
use ring_p_side  ring_p_side_288
timestamp 1
transform 0 1 -186 -1 0 11635
box 0 0 200 82
use ring_p_side  ring_p_side_289
timestamp 1
transform 0 1 17096 -1 0 11635
box 0 0 200 82
use ring_p_side  ring_p_side_290
timestamp 1
transform 0 1 -186 -1 0 11835
box 0 0 200 82
use ring_p_side  ring_p_side_291
timestamp 1
transform 0 1 17096 -1 0 11835
box 0 0 200 82
use ring_p_side  ring_p_side_292
timestamp 1
transform 0 1 -186 -1 0 12035
box 0 0 200 82
use ring_p_side  ring_p_side_293
timestamp 1
transform 0 1 17096 -1 0 12035
box 0 0 200 82
use ring_p_side  ring_p_side_294
timestamp 1
transform 0 1 -186 -1 0 12235
box 0 0 200 82
use ring_p_side  ring_p_side_295
timestamp 1
transform 0 1 17096 -1 0 12235
box 0 0 200 82
use ring_p_side  ring_p_side_296
timestamp 1
transform 0 1 -186 -1 0 12435
box 0 0 200 82
use ring_p_side  ring_p_side_297
timestamp 1
transform 0 1 17096 -1 0 12435
box 0 0 200 82
use ring_p_side  ring_p_side_298
timestamp 1
transform 0 1 -186 -1 0 12635
box 0 0 200 82
use ring_p_side  ring_p_side_299
timestamp 1
transform 0 1 17096 -1 0 12635
box 0 0 200 82
use ring_p_side  ring_p_side_300
timestamp 1
transform 0 1 -186 -1 0 12835
box 0 0 200 82
use ring_p_side  ring_p_side_301
timestamp 1
transform 0 1 17096 -1 0 12835
box 0 0 200 82
use ring_p_side  ring_p_side_302
timestamp 1
transform 0 1 -186 -1 0 13035
box 0 0 200 82
use ring_p_side  ring_p_side_303
timestamp 1
transform 0 1 17096 -1 0 13035
box 0 0 200 82
use ring_p_side  ring_p_side_304
timestamp 1
transform 0 1 -186 -1 0 13235
box 0 0 200 82
use ring_p_side  ring_p_side_305
timestamp 1
transform 0 1 17096 -1 0 13235
box 0 0 200 82
use ring_p_side  ring_p_side_306
timestamp 1
transform 0 1 -186 -1 0 13435
box 0 0 200 82
use ring_p_side  ring_p_side_307
timestamp 1
transform 0 1 17096 -1 0 13435
box 0 0 200 82
<< labels >>
rlabel metal2 -186 50 -126 110 0 T
port 1 nsew
rlabel metal2 -186 5697 -126 5757 0 B0
port 2 nsew
rlabel metal2 -186 2943 -126 3003 0 B1
port 3 nsew
rlabel metal2 -186 2847 -126 2907 0 B2
port 4 nsew
rlabel metal2 -186 2751 -126 2811 0 B3
port 5 nsew
rlabel metal2 -186 285 -126 345 0 VSS
port 6 nsew
<< properties >>
string FIXED_BBOX -186 -247 17178 13517
string generator tiles/build.tcl from cells/cap_b4.tcl
<< end >>
