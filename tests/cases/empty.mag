magic
tech ihp-sg13g2
magscale 1 2
<< end >>
