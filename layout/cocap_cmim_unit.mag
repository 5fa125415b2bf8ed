magic
tech ihp-sg13g2
timestamp 1798059180
<< metal5 >>
rect 0 0 502 502
<< mimcap >>
rect 60 422 442 442
rect 60 80 80 422
rect 422 80 442 422
rect 60 60 442 80
<< mimcapcontact >>
rect 80 80 422 422
<< labels >>
rlabel metal6 80 80 422 422 0 top
port 1 nsew
rlabel metal5 0 0 60 502 0 bot
port 2 nsew
<< properties >>
string generator layout/draw/cocap_cmim_unit.tcl
<< end >>
