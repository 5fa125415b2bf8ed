magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798059180
<< nwell >>
rect 240 240 4500 2048
<< hvpmos >>
rect 612 644 812 1644
rect 888 644 1088 1644
rect 1304 644 1504 1644
rect 1580 644 1780 1644
rect 1856 644 2056 1644
rect 2132 644 2332 1644
rect 2408 644 2608 1644
rect 2684 644 2884 1644
rect 2960 644 3160 1644
rect 3236 644 3436 1644
rect 3652 644 3852 1644
rect 3928 644 4128 1644
<< hvpdiff >>
rect 544 1630 612 1644
rect 544 658 558 1630
rect 590 658 612 1630
rect 544 644 612 658
rect 812 1630 888 1644
rect 812 658 834 1630
rect 866 658 888 1630
rect 812 644 888 658
rect 1088 1630 1156 1644
rect 1088 658 1110 1630
rect 1142 658 1156 1630
rect 1088 644 1156 658
rect 1236 1630 1304 1644
rect 1236 658 1250 1630
rect 1282 658 1304 1630
rect 1236 644 1304 658
rect 1504 1630 1580 1644
rect 1504 658 1526 1630
rect 1558 658 1580 1630
rect 1504 644 1580 658
rect 1780 1630 1856 1644
rect 1780 658 1802 1630
rect 1834 658 1856 1630
rect 1780 644 1856 658
rect 2056 1630 2132 1644
rect 2056 658 2078 1630
rect 2110 658 2132 1630
rect 2056 644 2132 658
rect 2332 1630 2408 1644
rect 2332 658 2354 1630
rect 2386 658 2408 1630
rect 2332 644 2408 658
rect 2608 1630 2684 1644
rect 2608 658 2630 1630
rect 2662 658 2684 1630
rect 2608 644 2684 658
rect 2884 1630 2960 1644
rect 2884 658 2906 1630
rect 2938 658 2960 1630
rect 2884 644 2960 658
rect 3160 1630 3236 1644
rect 3160 658 3182 1630
rect 3214 658 3236 1630
rect 3160 644 3236 658
rect 3436 1630 3504 1644
rect 3436 658 3458 1630
rect 3490 658 3504 1630
rect 3436 644 3504 658
rect 3584 1630 3652 1644
rect 3584 658 3598 1630
rect 3630 658 3652 1630
rect 3584 644 3652 658
rect 3852 1630 3928 1644
rect 3852 658 3874 1630
rect 3906 658 3928 1630
rect 3852 644 3928 658
rect 4128 1630 4196 1644
rect 4128 658 4150 1630
rect 4182 658 4196 1630
rect 4128 644 4196 658
<< hvpdiffc >>
rect 558 658 590 1630
rect 834 658 866 1630
rect 1110 658 1142 1630
rect 1250 658 1282 1630
rect 1526 658 1558 1630
rect 1802 658 1834 1630
rect 2078 658 2110 1630
rect 2354 658 2386 1630
rect 2630 658 2662 1630
rect 2906 658 2938 1630
rect 3182 658 3214 1630
rect 3458 658 3490 1630
rect 3598 658 3630 1630
rect 3874 658 3906 1630
rect 4150 658 4182 1630
<< hvpsubdiff >>
rect 0 2254 4740 2288
rect 0 2222 120 2254
rect 4620 2222 4740 2254
rect 0 2188 4740 2222
rect 0 2168 100 2188
rect 0 120 34 2168
rect 66 120 100 2168
rect 4640 2168 4740 2188
rect 0 100 100 120
rect 4640 120 4674 2168
rect 4706 120 4740 2168
rect 4640 100 4740 120
rect 0 66 4740 100
rect 0 34 120 66
rect 4620 34 4740 66
rect 0 0 4740 34
<< hvnsubdiff >>
rect 364 1890 4376 1924
rect 364 1858 484 1890
rect 4256 1858 4376 1890
rect 364 1824 4376 1858
rect 364 1804 464 1824
rect 364 484 398 1804
rect 430 484 464 1804
rect 4276 1804 4376 1824
rect 364 464 464 484
rect 4276 484 4310 1804
rect 4342 484 4376 1804
rect 4276 464 4376 484
rect 364 430 4376 464
rect 364 398 484 430
rect 4256 398 4376 430
rect 364 364 4376 398
<< hvpsubdiffcont >>
rect 120 2222 4620 2254
rect 34 120 66 2168
rect 4674 120 4706 2168
rect 120 34 4620 66
<< hvnsubdiffcont >>
rect 484 1858 4256 1890
rect 398 484 430 1804
rect 4310 484 4342 1804
rect 484 398 4256 430
<< poly >>
rect 612 1704 812 1718
rect 612 1672 626 1704
rect 798 1672 812 1704
rect 612 1644 812 1672
rect 888 1704 1088 1718
rect 888 1672 902 1704
rect 1074 1672 1088 1704
rect 888 1644 1088 1672
rect 1304 1704 1504 1718
rect 1304 1672 1318 1704
rect 1490 1672 1504 1704
rect 1304 1644 1504 1672
rect 1580 1704 1780 1718
rect 1580 1672 1594 1704
rect 1766 1672 1780 1704
rect 2960 1704 3160 1718
rect 1580 1644 1780 1672
rect 1856 1644 2056 1680
rect 2132 1644 2332 1680
rect 2408 1644 2608 1680
rect 2684 1644 2884 1680
rect 2960 1672 2974 1704
rect 3146 1672 3160 1704
rect 2960 1644 3160 1672
rect 3236 1704 3436 1718
rect 3236 1672 3250 1704
rect 3422 1672 3436 1704
rect 3236 1644 3436 1672
rect 3652 1704 3852 1718
rect 3652 1672 3666 1704
rect 3838 1672 3852 1704
rect 3652 1644 3852 1672
rect 3928 1704 4128 1718
rect 3928 1672 3942 1704
rect 4114 1672 4128 1704
rect 3928 1644 4128 1672
rect 612 616 812 644
rect 612 584 626 616
rect 798 584 812 616
rect 612 570 812 584
rect 888 616 1088 644
rect 888 584 902 616
rect 1074 584 1088 616
rect 1304 608 1504 644
rect 1580 608 1780 644
rect 1856 616 2056 644
rect 888 570 1088 584
rect 1856 584 1870 616
rect 2042 584 2056 616
rect 1856 570 2056 584
rect 2132 616 2332 644
rect 2132 584 2146 616
rect 2318 584 2332 616
rect 2132 570 2332 584
rect 2408 616 2608 644
rect 2408 584 2422 616
rect 2594 584 2608 616
rect 2408 570 2608 584
rect 2684 616 2884 644
rect 2684 584 2698 616
rect 2870 584 2884 616
rect 2960 608 3160 644
rect 3236 608 3436 644
rect 3652 616 3852 644
rect 2684 570 2884 584
rect 3652 584 3666 616
rect 3838 584 3852 616
rect 3652 570 3852 584
rect 3928 616 4128 644
rect 3928 584 3942 616
rect 4114 584 4128 616
rect 3928 570 4128 584
<< polycont >>
rect 626 1672 798 1704
rect 902 1672 1074 1704
rect 1318 1672 1490 1704
rect 1594 1672 1766 1704
rect 2974 1672 3146 1704
rect 3250 1672 3422 1704
rect 3666 1672 3838 1704
rect 3942 1672 4114 1704
rect 626 584 798 616
rect 902 584 1074 616
rect 1870 584 2042 616
rect 2146 584 2318 616
rect 2422 584 2594 616
rect 2698 584 2870 616
rect 3666 584 3838 616
rect 3942 584 4114 616
<< metal1 >>
rect 0 2254 4740 2288
rect 0 2222 120 2254
rect 4620 2222 4740 2254
rect 0 2188 4740 2222
rect 0 2168 100 2188
rect 0 120 34 2168
rect 66 120 100 2168
rect 4640 2168 4740 2188
rect 364 1890 4376 1924
rect 364 1858 484 1890
rect 4256 1858 4376 1890
rect 364 1824 4376 1858
rect 364 1804 1156 1824
rect 364 484 398 1804
rect 430 1704 1156 1804
rect 3584 1804 4376 1824
rect 430 1672 626 1704
rect 798 1672 902 1704
rect 1074 1672 1156 1704
rect 430 1630 1156 1672
rect 1216 1744 1316 1764
rect 1216 1704 1246 1744
rect 1286 1709 1316 1744
rect 1286 1704 3432 1709
rect 1216 1672 1318 1704
rect 1490 1672 1594 1704
rect 1766 1672 2974 1704
rect 3146 1672 3250 1704
rect 3422 1672 3432 1704
rect 1216 1667 3432 1672
rect 3584 1704 4310 1804
rect 3584 1672 3666 1704
rect 3838 1672 3942 1704
rect 4114 1672 4310 1704
rect 3584 1630 4310 1672
rect 430 658 558 1630
rect 590 658 834 1630
rect 866 658 1110 1630
rect 1142 658 1156 1630
rect 1236 1629 1250 1630
rect 1282 1629 1296 1630
rect 1236 659 1246 1629
rect 1286 659 1296 1629
rect 1236 658 1250 659
rect 1282 658 1296 659
rect 1512 1629 1526 1630
rect 1558 1629 1572 1630
rect 1512 659 1522 1629
rect 1562 659 1572 1629
rect 1512 658 1526 659
rect 1558 658 1572 659
rect 1788 1629 1802 1630
rect 1834 1629 1848 1630
rect 1788 659 1798 1629
rect 1838 659 1848 1629
rect 1788 658 1802 659
rect 1834 658 1848 659
rect 2064 1629 2078 1630
rect 2110 1629 2124 1630
rect 2064 659 2074 1629
rect 2114 659 2124 1629
rect 2064 658 2078 659
rect 2110 658 2124 659
rect 2340 1629 2354 1630
rect 2386 1629 2400 1630
rect 2340 659 2350 1629
rect 2390 659 2400 1629
rect 2340 658 2354 659
rect 2386 658 2400 659
rect 2616 1629 2630 1630
rect 2662 1629 2676 1630
rect 2616 659 2626 1629
rect 2666 659 2676 1629
rect 2616 658 2630 659
rect 2662 658 2676 659
rect 2892 1629 2906 1630
rect 2938 1629 2952 1630
rect 2892 659 2902 1629
rect 2942 659 2952 1629
rect 2892 658 2906 659
rect 2938 658 2952 659
rect 3168 1629 3182 1630
rect 3214 1629 3228 1630
rect 3168 659 3178 1629
rect 3218 659 3228 1629
rect 3168 658 3182 659
rect 3214 658 3228 659
rect 3444 1629 3458 1630
rect 3490 1629 3504 1630
rect 3444 659 3454 1629
rect 3494 659 3504 1629
rect 3444 658 3458 659
rect 3490 658 3504 659
rect 3584 658 3598 1630
rect 3630 658 3874 1630
rect 3906 658 4150 1630
rect 4182 658 4310 1630
rect 430 616 1156 658
rect 430 584 626 616
rect 798 584 902 616
rect 1074 584 1156 616
rect 430 484 1156 584
rect 1216 616 3432 621
rect 1216 584 1870 616
rect 2042 584 2146 616
rect 2318 584 2422 616
rect 2594 584 2698 616
rect 2870 584 3432 616
rect 1216 544 1246 584
rect 1286 579 3432 584
rect 3584 616 4310 658
rect 3584 584 3666 616
rect 3838 584 3942 616
rect 4114 584 4310 616
rect 1286 544 1316 579
rect 1216 524 1316 544
rect 364 464 1156 484
rect 3584 484 4310 584
rect 4342 484 4376 1804
rect 3584 464 4376 484
rect 364 430 4376 464
rect 364 398 484 430
rect 4256 398 4376 430
rect 364 364 4376 398
rect 0 100 100 120
rect 4640 120 4674 2168
rect 4706 120 4740 2168
rect 4640 100 4740 120
rect 0 66 4740 100
rect 0 34 120 66
rect 4620 34 4740 66
rect 0 0 4740 34
<< via1 >>
rect 1246 1704 1286 1744
rect 1246 659 1250 1629
rect 1250 659 1282 1629
rect 1282 659 1286 1629
rect 1522 659 1526 1629
rect 1526 659 1558 1629
rect 1558 659 1562 1629
rect 1798 659 1802 1629
rect 1802 659 1834 1629
rect 1834 659 1838 1629
rect 2074 659 2078 1629
rect 2078 659 2110 1629
rect 2110 659 2114 1629
rect 2350 659 2354 1629
rect 2354 659 2386 1629
rect 2386 659 2390 1629
rect 2626 659 2630 1629
rect 2630 659 2662 1629
rect 2662 659 2666 1629
rect 2902 659 2906 1629
rect 2906 659 2938 1629
rect 2938 659 2942 1629
rect 3178 659 3182 1629
rect 3182 659 3214 1629
rect 3214 659 3218 1629
rect 3454 659 3458 1629
rect 3458 659 3490 1629
rect 3490 659 3494 1629
rect 1246 544 1286 584
<< metal2 >>
rect 1216 1744 1316 1764
rect 1216 1704 1246 1744
rect 1286 1704 1316 1744
rect 1216 1684 1316 1704
rect 1522 1744 4740 1824
rect 1246 1629 1286 1638
rect 1246 650 1286 659
rect 1522 1629 1562 1744
rect 1522 650 1562 659
rect 1798 1629 1838 1638
rect 1798 650 1838 659
rect 2074 1629 2114 1638
rect 1216 584 1316 604
rect 1216 544 1246 584
rect 1286 544 1316 584
rect 2074 544 2114 659
rect 2350 1629 2390 1638
rect 2350 650 2390 659
rect 2626 1629 2666 1638
rect 2626 544 2666 659
rect 2902 1629 2942 1638
rect 2902 650 2942 659
rect 3178 1629 3218 1744
rect 3178 650 3218 659
rect 3454 1629 3494 1638
rect 4640 1164 4740 1194
rect 4640 1124 4670 1164
rect 4710 1124 4740 1164
rect 4640 1094 4740 1124
rect 3454 650 3494 659
rect 1216 524 1316 544
rect 1522 464 4740 544
<< via2 >>
rect 1246 1704 1286 1744
rect 1246 1124 1286 1164
rect 1798 1124 1838 1164
rect 1246 544 1286 584
rect 2350 1124 2390 1164
rect 2902 1124 2942 1164
rect 3454 1124 3494 1164
rect 4670 1124 4710 1164
<< metal3 >>
rect 0 1744 1316 1764
rect 0 1704 1246 1744
rect 1286 1704 1316 1744
rect 0 1684 1316 1704
rect 1236 1164 4740 1194
rect 1236 1124 1246 1164
rect 1286 1124 1798 1164
rect 1838 1124 2350 1164
rect 2390 1124 2902 1164
rect 2942 1124 3454 1164
rect 3494 1124 4670 1164
rect 4710 1124 4740 1164
rect 1236 1094 4740 1124
rect 0 584 1316 604
rect 0 544 1246 584
rect 1286 544 1316 584
rect 0 524 1316 544
<< labels >>
rlabel metal3 0 1684 80 1764 0 inp
port 1 nsew
rlabel metal3 0 524 80 604 0 inm
port 2 nsew
rlabel metal2 4660 1744 4740 1824 0 dp
port 3 nsew
rlabel metal2 4660 464 4740 544 0 dm
port 4 nsew
rlabel metal2 4640 1094 4740 1194 0 s
port 5 nsew
rlabel metal1 364 1094 464 1194 0 vdd
port 6 nsew
rlabel metal1 0 1094 100 1194 0 vss
port 7 nsew
<< properties >>
string generator layout/draw/cocap_hv_pair.tcl
<< end >>
