magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798059182
<< nwell >>
rect 0 882 668 2226
<< pwell >>
rect 57 0 611 820
<< hvnmos >>
rect 289 210 379 610
<< hvpmos >>
rect 294 1154 374 1954
<< hvndiff >>
rect 221 596 289 610
rect 221 224 235 596
rect 267 224 289 596
rect 221 210 289 224
rect 379 596 447 610
rect 379 224 401 596
rect 433 224 447 596
rect 379 210 447 224
<< hvpdiff >>
rect 226 1940 294 1954
rect 226 1168 240 1940
rect 272 1168 294 1940
rect 226 1154 294 1168
rect 374 1940 442 1954
rect 374 1168 396 1940
rect 428 1168 442 1940
rect 374 1154 442 1168
<< hvndiffc >>
rect 235 224 267 596
rect 401 224 433 596
<< hvpdiffc >>
rect 240 1168 272 1940
rect 396 1168 428 1940
<< hvpsubdiff >>
rect 119 744 549 758
rect 119 712 211 744
rect 457 712 549 744
rect 119 698 549 712
rect 119 666 179 698
rect 119 154 133 666
rect 165 154 179 666
rect 489 666 549 698
rect 119 122 179 154
rect 489 154 503 666
rect 535 154 549 666
rect 489 122 549 154
rect 119 108 549 122
rect 119 76 211 108
rect 457 76 549 108
rect 119 62 549 76
<< hvnsubdiff >>
rect 124 2088 544 2102
rect 124 2056 216 2088
rect 452 2056 544 2088
rect 124 2042 544 2056
rect 124 2010 184 2042
rect 124 1098 138 2010
rect 170 1098 184 2010
rect 484 2010 544 2042
rect 124 1066 184 1098
rect 484 1098 498 2010
rect 530 1098 544 2010
rect 484 1066 544 1098
rect 124 1052 544 1066
rect 124 1020 216 1052
rect 452 1020 544 1052
rect 124 1006 544 1020
<< hvpsubdiffcont >>
rect 211 712 457 744
rect 133 154 165 666
rect 503 154 535 666
rect 211 76 457 108
<< hvnsubdiffcont >>
rect 216 2056 452 2088
rect 138 1098 170 2010
rect 498 1098 530 2010
rect 216 1020 452 1052
<< poly >>
rect 294 2014 374 2028
rect 294 1982 308 2014
rect 360 1982 374 2014
rect 294 1954 374 1982
rect 294 1126 374 1154
rect 294 1094 308 1126
rect 360 1094 374 1126
rect 294 1080 374 1094
rect 289 670 379 684
rect 289 638 311 670
rect 357 638 379 670
rect 289 610 379 638
rect 289 182 379 210
rect 289 150 311 182
rect 357 150 379 182
rect 289 136 379 150
<< polycont >>
rect 308 1982 360 2014
rect 308 1094 360 1126
rect 311 638 357 670
rect 311 150 357 182
<< metal1 >>
rect 0 2088 668 2226
rect 0 2056 216 2088
rect 452 2056 668 2088
rect 138 2010 170 2056
rect 291 2018 377 2019
rect 291 1978 308 2018
rect 360 1978 377 2018
rect 291 1977 377 1978
rect 498 2010 530 2056
rect 230 1918 240 1940
rect 272 1918 282 1940
rect 230 1190 236 1918
rect 276 1190 282 1918
rect 230 1168 240 1190
rect 272 1168 282 1190
rect 386 1918 396 1940
rect 428 1918 438 1940
rect 386 1190 392 1918
rect 432 1190 438 1918
rect 386 1168 396 1190
rect 428 1168 438 1190
rect 138 1052 170 1098
rect 291 1130 377 1131
rect 291 1090 308 1130
rect 360 1090 377 1130
rect 291 1089 377 1090
rect 498 1052 530 1098
rect 138 1020 216 1052
rect 452 1020 530 1052
rect 133 712 211 744
rect 457 712 535 744
rect 133 666 165 712
rect 291 674 377 675
rect 291 634 311 674
rect 357 634 377 674
rect 291 633 377 634
rect 503 666 535 712
rect 221 595 235 596
rect 267 595 281 596
rect 221 225 231 595
rect 271 225 281 595
rect 221 224 235 225
rect 267 224 281 225
rect 387 595 401 596
rect 433 595 447 596
rect 387 225 397 595
rect 437 225 447 595
rect 387 224 401 225
rect 433 224 447 225
rect 133 108 165 154
rect 291 186 377 187
rect 291 146 311 186
rect 357 146 377 186
rect 291 145 377 146
rect 503 108 535 154
rect 0 76 211 108
rect 457 76 668 108
rect 0 0 668 76
<< via1 >>
rect 308 2014 360 2018
rect 308 1982 360 2014
rect 308 1978 360 1982
rect 236 1190 240 1918
rect 240 1190 272 1918
rect 272 1190 276 1918
rect 392 1190 396 1918
rect 396 1190 428 1918
rect 428 1190 432 1918
rect 308 1126 360 1130
rect 308 1094 360 1126
rect 308 1090 360 1094
rect 311 670 357 674
rect 311 638 357 670
rect 311 634 357 638
rect 231 225 235 595
rect 235 225 267 595
rect 267 225 271 595
rect 397 225 401 595
rect 401 225 433 595
rect 433 225 437 595
rect 311 182 357 186
rect 311 150 357 182
rect 311 146 357 150
<< metal2 >>
rect 308 2018 360 2226
rect 308 1969 360 1978
rect 236 1918 276 1927
rect 224 1190 236 1554
rect 224 1181 276 1190
rect 392 1918 432 1927
rect 432 1190 444 1554
rect 392 1181 444 1190
rect 224 850 266 1181
rect 308 1130 360 1139
rect 308 1023 360 1090
rect 0 790 266 850
rect 224 604 266 790
rect 402 850 444 1181
rect 402 790 668 850
rect 311 674 357 756
rect 311 625 357 634
rect 402 604 444 790
rect 224 595 271 604
rect 224 410 231 595
rect 231 216 271 225
rect 397 595 444 604
rect 437 410 444 595
rect 397 216 437 225
rect 311 186 357 195
rect 311 0 357 146
<< labels >>
rlabel metal2 0 790 60 850 0 a
port 1 nsew
rlabel metal2 608 790 668 850 0 b
port 2 nsew
rlabel metal2 311 0 357 60 0 en
port 3 nsew
rlabel metal2 308 2166 360 2226 0 enb
port 4 nsew
rlabel metal1 0 2056 668 2226 0 vdd
port 5 nsew
rlabel metal1 0 0 668 108 0 vss
port 6 nsew
<< properties >>
string generator layout/draw/cocap_switch.tcl
<< end >>
