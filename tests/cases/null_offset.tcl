# Stand-in of build/frontend/offset.tcl for the null spread tests: the
# predicted offset sigma in farads, 10 to 14 fF at mos_tt and twice that at
# mos_ss. mos_ff has no samples in the stand-in runs.
set sigma(mos_tt,0.8p) 10e-15
set sigma(mos_tt,0.9p) 11e-15
set sigma(mos_tt,1p) 12e-15
set sigma(mos_tt,1.1p) 13e-15
set sigma(mos_tt,1.2p) 14e-15
set sigma(mos_ss,0.8p) 20e-15
set sigma(mos_ss,0.9p) 22e-15
set sigma(mos_ss,1p) 24e-15
set sigma(mos_ss,1.1p) 26e-15
set sigma(mos_ss,1.2p) 28e-15
set sigma(mos_ff,0.8p) 15e-15
set sigma(mos_ff,0.9p) 15e-15
set sigma(mos_ff,1p) 15e-15
set sigma(mos_ff,1.1p) 15e-15
set sigma(mos_ff,1.2p) 15e-15
