magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798059181
<< nwell >>
rect 0 0 3878 944
<< hvpmos >>
rect 294 272 694 672
rect 872 272 1272 672
rect 1450 272 1850 672
rect 2028 272 2428 672
rect 2606 272 3006 672
rect 3184 272 3584 672
<< hvpdiff >>
rect 226 658 294 672
rect 226 286 240 658
rect 272 286 294 658
rect 226 272 294 286
rect 694 658 762 672
rect 694 286 716 658
rect 748 286 762 658
rect 694 272 762 286
rect 804 658 872 672
rect 804 286 818 658
rect 850 286 872 658
rect 804 272 872 286
rect 1272 658 1340 672
rect 1272 286 1294 658
rect 1326 286 1340 658
rect 1272 272 1340 286
rect 1382 658 1450 672
rect 1382 286 1396 658
rect 1428 286 1450 658
rect 1382 272 1450 286
rect 1850 658 1918 672
rect 1850 286 1872 658
rect 1904 286 1918 658
rect 1850 272 1918 286
rect 1960 658 2028 672
rect 1960 286 1974 658
rect 2006 286 2028 658
rect 1960 272 2028 286
rect 2428 658 2496 672
rect 2428 286 2450 658
rect 2482 286 2496 658
rect 2428 272 2496 286
rect 2538 658 2606 672
rect 2538 286 2552 658
rect 2584 286 2606 658
rect 2538 272 2606 286
rect 3006 658 3074 672
rect 3006 286 3028 658
rect 3060 286 3074 658
rect 3006 272 3074 286
rect 3116 658 3184 672
rect 3116 286 3130 658
rect 3162 286 3184 658
rect 3116 272 3184 286
rect 3584 658 3652 672
rect 3584 286 3606 658
rect 3638 286 3652 658
rect 3584 272 3652 286
<< hvpdiffc >>
rect 240 286 272 658
rect 716 286 748 658
rect 818 286 850 658
rect 1294 286 1326 658
rect 1396 286 1428 658
rect 1872 286 1904 658
rect 1974 286 2006 658
rect 2450 286 2482 658
rect 2552 286 2584 658
rect 3028 286 3060 658
rect 3130 286 3162 658
rect 3606 286 3638 658
<< hvnsubdiff >>
rect 124 806 3754 820
rect 124 774 216 806
rect 3662 774 3754 806
rect 124 760 3754 774
rect 124 728 184 760
rect 124 216 138 728
rect 170 216 184 728
rect 3694 728 3754 760
rect 124 184 184 216
rect 3694 216 3708 728
rect 3740 216 3754 728
rect 3694 184 3754 216
rect 124 170 3754 184
rect 124 138 216 170
rect 3662 138 3754 170
rect 124 124 3754 138
<< hvnsubdiffcont >>
rect 216 774 3662 806
rect 138 216 170 728
rect 3708 216 3740 728
rect 216 138 3662 170
<< poly >>
rect 294 732 694 746
rect 294 700 308 732
rect 680 700 694 732
rect 294 672 694 700
rect 872 732 1272 746
rect 872 700 886 732
rect 1258 700 1272 732
rect 872 672 1272 700
rect 1450 732 1850 746
rect 1450 700 1464 732
rect 1836 700 1850 732
rect 1450 672 1850 700
rect 2028 732 2428 746
rect 2028 700 2042 732
rect 2414 700 2428 732
rect 2028 672 2428 700
rect 2606 732 3006 746
rect 2606 700 2620 732
rect 2992 700 3006 732
rect 2606 672 3006 700
rect 3184 732 3584 746
rect 3184 700 3198 732
rect 3570 700 3584 732
rect 3184 672 3584 700
rect 294 244 694 272
rect 294 212 308 244
rect 680 212 694 244
rect 294 198 694 212
rect 872 244 1272 272
rect 872 212 886 244
rect 1258 212 1272 244
rect 872 198 1272 212
rect 1450 244 1850 272
rect 1450 212 1464 244
rect 1836 212 1850 244
rect 1450 198 1850 212
rect 2028 244 2428 272
rect 2028 212 2042 244
rect 2414 212 2428 244
rect 2028 198 2428 212
rect 2606 244 3006 272
rect 2606 212 2620 244
rect 2992 212 3006 244
rect 2606 198 3006 212
rect 3184 244 3584 272
rect 3184 212 3198 244
rect 3570 212 3584 244
rect 3184 198 3584 212
<< polycont >>
rect 308 700 680 732
rect 886 700 1258 732
rect 1464 700 1836 732
rect 2042 700 2414 732
rect 2620 700 2992 732
rect 3198 700 3570 732
rect 308 212 680 244
rect 886 212 1258 244
rect 1464 212 1836 244
rect 2042 212 2414 244
rect 2620 212 2992 244
rect 3198 212 3570 244
<< metal1 >>
rect 138 828 3740 832
rect 138 806 219 828
rect 3659 806 3740 828
rect 138 774 216 806
rect 3662 774 3740 806
rect 138 728 170 774
rect 468 732 520 774
rect 876 736 1268 737
rect 876 732 912 736
rect 1232 732 1268 736
rect 298 700 308 732
rect 680 700 690 732
rect 876 700 886 732
rect 1258 700 1268 732
rect 876 696 912 700
rect 1232 696 1268 700
rect 876 695 1268 696
rect 1454 736 1846 737
rect 1454 732 1490 736
rect 1810 732 1846 736
rect 1454 700 1464 732
rect 1836 700 1846 732
rect 1454 696 1490 700
rect 1810 696 1846 700
rect 1454 695 1846 696
rect 2032 736 2424 737
rect 2032 732 2068 736
rect 2388 732 2424 736
rect 2032 700 2042 732
rect 2414 700 2424 732
rect 2032 696 2068 700
rect 2388 696 2424 700
rect 2032 695 2424 696
rect 2610 736 3002 737
rect 2610 732 2646 736
rect 2966 732 3002 736
rect 3358 732 3410 774
rect 2610 700 2620 732
rect 2992 700 3002 732
rect 3188 700 3198 732
rect 3570 700 3580 732
rect 3708 728 3740 774
rect 2610 696 2646 700
rect 2966 696 3002 700
rect 2610 695 3002 696
rect 230 498 240 658
rect 170 446 240 498
rect 230 286 240 446
rect 272 498 282 658
rect 706 498 716 658
rect 272 446 716 498
rect 272 286 282 446
rect 706 286 716 446
rect 748 286 758 658
rect 808 492 818 658
rect 850 492 860 658
rect 808 452 814 492
rect 854 452 860 492
rect 808 286 818 452
rect 850 286 860 452
rect 1284 602 1294 658
rect 1326 602 1336 658
rect 1284 562 1290 602
rect 1330 562 1336 602
rect 1284 286 1294 562
rect 1326 286 1336 562
rect 1386 382 1396 658
rect 1428 382 1438 658
rect 1386 342 1392 382
rect 1432 342 1438 382
rect 1386 286 1396 342
rect 1428 286 1438 342
rect 1862 492 1872 658
rect 1904 492 1914 658
rect 1862 452 1868 492
rect 1908 452 1914 492
rect 1862 286 1872 452
rect 1904 286 1914 452
rect 1964 492 1974 658
rect 2006 492 2016 658
rect 1964 452 1970 492
rect 2010 452 2016 492
rect 1964 286 1974 452
rect 2006 286 2016 452
rect 2440 382 2450 658
rect 2482 382 2492 658
rect 2440 342 2446 382
rect 2486 342 2492 382
rect 2440 286 2450 342
rect 2482 286 2492 342
rect 2542 602 2552 658
rect 2584 602 2594 658
rect 2542 562 2548 602
rect 2588 562 2594 602
rect 2542 286 2552 562
rect 2584 286 2594 562
rect 3018 492 3028 658
rect 3060 492 3070 658
rect 3018 452 3024 492
rect 3064 452 3070 492
rect 3018 286 3028 452
rect 3060 286 3070 452
rect 3120 286 3130 658
rect 3162 498 3172 658
rect 3596 498 3606 658
rect 3162 446 3606 498
rect 3162 286 3172 446
rect 3596 286 3606 446
rect 3638 498 3648 658
rect 3638 446 3708 498
rect 3638 286 3648 446
rect 876 248 1268 249
rect 876 244 912 248
rect 1232 244 1268 248
rect 138 170 170 216
rect 298 212 308 244
rect 680 212 690 244
rect 876 212 886 244
rect 1258 212 1268 244
rect 468 170 520 212
rect 876 208 912 212
rect 1232 208 1268 212
rect 876 207 1268 208
rect 1454 248 1846 249
rect 1454 244 1490 248
rect 1810 244 1846 248
rect 1454 212 1464 244
rect 1836 212 1846 244
rect 1454 208 1490 212
rect 1810 208 1846 212
rect 1454 207 1846 208
rect 2032 248 2424 249
rect 2032 244 2068 248
rect 2388 244 2424 248
rect 2032 212 2042 244
rect 2414 212 2424 244
rect 2032 208 2068 212
rect 2388 208 2424 212
rect 2032 207 2424 208
rect 2610 248 3002 249
rect 2610 244 2646 248
rect 2966 244 3002 248
rect 2610 212 2620 244
rect 2992 212 3002 244
rect 3188 212 3198 244
rect 3570 212 3580 244
rect 2610 208 2646 212
rect 2966 208 3002 212
rect 2610 207 3002 208
rect 3358 170 3410 212
rect 3708 170 3740 216
rect 138 138 216 170
rect 3662 138 3740 170
rect 138 116 219 138
rect 3659 116 3740 138
rect 138 112 3740 116
<< via1 >>
rect 219 806 3659 828
rect 219 788 3659 806
rect 912 732 1232 736
rect 912 700 1232 732
rect 912 696 1232 700
rect 1490 732 1810 736
rect 1490 700 1810 732
rect 1490 696 1810 700
rect 2068 732 2388 736
rect 2068 700 2388 732
rect 2068 696 2388 700
rect 2646 732 2966 736
rect 2646 700 2966 732
rect 2646 696 2966 700
rect 814 452 818 492
rect 818 452 850 492
rect 850 452 854 492
rect 1290 562 1294 602
rect 1294 562 1326 602
rect 1326 562 1330 602
rect 1392 342 1396 382
rect 1396 342 1428 382
rect 1428 342 1432 382
rect 1868 452 1872 492
rect 1872 452 1904 492
rect 1904 452 1908 492
rect 1970 452 1974 492
rect 1974 452 2006 492
rect 2006 452 2010 492
rect 2446 342 2450 382
rect 2450 342 2482 382
rect 2482 342 2486 382
rect 2548 562 2552 602
rect 2552 562 2584 602
rect 2584 562 2588 602
rect 3024 452 3028 492
rect 3028 452 3060 492
rect 3060 452 3064 492
rect 912 244 1232 248
rect 912 212 1232 244
rect 912 208 1232 212
rect 1490 244 1810 248
rect 1490 212 1810 244
rect 1490 208 1810 212
rect 2068 244 2388 248
rect 2068 212 2388 244
rect 2068 208 2388 212
rect 2646 244 2966 248
rect 2646 212 2966 244
rect 2646 208 2966 212
rect 219 138 3659 156
rect 219 116 3659 138
<< metal2 >>
rect 24 828 3854 920
rect 24 788 219 828
rect 3659 788 3854 828
rect 24 787 3854 788
rect 21 736 3857 737
rect 21 696 912 736
rect 1232 696 1490 736
rect 1810 696 2068 736
rect 2388 696 2646 736
rect 2966 696 3857 736
rect 21 695 3857 696
rect 21 602 3857 612
rect 21 562 1290 602
rect 1330 562 2548 602
rect 2588 562 3857 602
rect 21 552 3857 562
rect 21 492 3857 502
rect 21 452 814 492
rect 854 452 1868 492
rect 1908 452 1970 492
rect 2010 452 3024 492
rect 3064 452 3857 492
rect 21 442 3857 452
rect 21 382 3857 392
rect 21 342 1392 382
rect 1432 342 2446 382
rect 2486 342 3857 382
rect 21 332 3857 342
rect 21 248 3857 249
rect 21 208 912 248
rect 1232 208 1490 248
rect 1810 208 2068 248
rect 2388 208 2646 248
rect 2966 208 3857 248
rect 21 207 3857 208
rect 24 156 3854 157
rect 24 116 219 156
rect 3659 116 3854 156
rect 24 24 3854 116
<< labels >>
rlabel metal2 21 552 101 612 0 da
port 1 nsew
rlabel metal2 21 332 101 392 0 db
port 2 nsew
rlabel metal2 21 695 101 737 0 g
port 3 nsew
rlabel metal2 21 442 101 502 0 s
port 4 nsew
rlabel metal2 24 787 104 920 0 vdd
port 5 nsew
<< properties >>
string FIXED_BBOX 0 0 3878 944
string generator layout/draw/cocap_mirror_p.tcl
string MASKHINTS_THKOX 0 0 3878 944
<< end >>
