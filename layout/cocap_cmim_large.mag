magic
tech ihp-sg13g2
timestamp 1798101035
<< metal5 >>
rect 0 0 3120 3120
<< mimcap >>
rect 60 3040 3060 3060
rect 60 80 80 3040
rect 3040 80 3060 3040
rect 60 60 3060 80
<< mimcapcontact >>
rect 80 80 3040 3040
<< labels >>
rlabel metal6 80 80 3040 3040 0 top
port 1 nsew
rlabel metal5 0 0 60 3120 0 bot
port 2 nsew
<< properties >>
string generator layout/draw/cocap_cmim_large.tcl
<< end >>
