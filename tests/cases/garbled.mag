magic
tech ihp-sg13g2
magscale 1 2
<< metal1 >>
rect 0 0 this line is broken
<< end >>
