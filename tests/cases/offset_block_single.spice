* Stand-in block of the offset study, with one sink unit, one load unit and one pair leaf

.subckt cocap_frontend vdd vss drive sense outp outm rst trim4 trim3 trim2 trim1 trim0
xpair sense reference_input first_p first_m tail vdd vss cocap_hv_pair
xload first_p first_m cmfb vss vss cocap_mirror
xcmfb_p outp reference cmfb vss cmfb_tail_p vdd vss cocap_hv_pair
xcmfb_m outm reference cmfb vss cmfb_tail_m vdd vss cocap_hv_pair
xloop_sense sense reference_input vss vss loop_tail vdd vss cocap_hv_pair
xsink sense reference_input loop_gate vss vss cocap_mirror
xpreset_sense sense reference rst rst_b vdd vss cocap_switch
xrf_p1 outm rf_p_1 vss cocap_rppd_segment
xrf_p2 rf_p_1 rf_p_2 vss cocap_rppd_segment
xrf_p3 rf_p_2 sense vss cocap_rppd_segment
xrf_m1 outp rf_m_1 vss cocap_rppd_segment
xrf_m2 rf_m_1 rf_m_2 vss cocap_rppd_segment
xrf_m3 rf_m_2 reference_input vss cocap_rppd_segment
.ends
