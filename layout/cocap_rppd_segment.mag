magic
tech ihp-sg13g2
magscale 1 2
timestamp 1798059182
<< pwell >>
rect 0 0 608 4580
<< psubdiff >>
rect 62 4504 546 4518
rect 62 4472 154 4504
rect 454 4472 546 4504
rect 62 4458 546 4472
rect 62 4426 122 4458
rect 62 154 76 4426
rect 108 154 122 4426
rect 486 4426 546 4458
rect 62 122 122 154
rect 486 154 500 4426
rect 532 154 546 4426
rect 486 122 546 154
rect 62 108 546 122
rect 62 76 154 108
rect 454 76 546 108
rect 62 62 546 76
<< psubdiffcont >>
rect 154 4472 454 4504
rect 76 154 108 4426
rect 500 154 532 4426
rect 154 76 454 108
<< poly >>
rect 204 4362 404 4376
rect 204 4330 218 4362
rect 390 4330 404 4362
rect 204 4290 404 4330
rect 204 250 404 290
rect 204 218 218 250
rect 390 218 404 250
rect 204 204 404 218
<< polycont >>
rect 218 4330 390 4362
rect 218 218 390 250
<< ppolyres >>
rect 204 290 404 4290
<< metal1 >>
rect 76 4472 154 4504
rect 454 4472 532 4504
rect 76 4426 108 4472
rect 500 4426 532 4472
rect 208 4366 400 4367
rect 208 4310 218 4366
rect 390 4310 400 4366
rect 208 4309 400 4310
rect 208 270 400 271
rect 208 214 218 270
rect 390 214 400 270
rect 208 213 400 214
rect 76 108 108 154
rect 500 108 532 154
rect 76 76 154 108
rect 454 76 532 108
<< via1 >>
rect 218 4362 390 4366
rect 218 4330 390 4362
rect 218 4310 390 4330
rect 218 250 390 270
rect 218 218 390 250
rect 218 214 390 218
<< metal2 >>
rect 218 4366 390 4375
rect 218 4301 390 4310
rect 218 270 390 279
rect 218 205 390 214
<< labels >>
rlabel metal2 218 4301 390 4375 0 a
port 1 nsew
rlabel metal2 218 205 390 279 0 b
port 2 nsew
rlabel metal1 108 76 154 108 0 vss
port 3 nsew
<< properties >>
string generator layout/draw/cocap_rppd_segment.tcl
<< end >>
