* Stand-in block of the offset study, with sink stacks of two units, three load units and two pair leaves

.subckt cocap_frontend vdd vss drive sense outp outm rst trim4 trim3 trim2 trim1 trim0
xpair1 sense reference_input first_p first_m tail vdd vss cocap_hv_pair
xpair2 sense reference_input first_p first_m tail vdd vss cocap_hv_pair
xload1 first_p first_m cmfb vss vss cocap_mirror
xload2 first_p first_m cmfb vss vss cocap_mirror
xload3 first_p first_m cmfb vss vss cocap_mirror
xcmfb_p outp reference cmfb vss cmfb_tail_p vdd vss cocap_hv_pair
xcmfb_m outm reference cmfb vss cmfb_tail_m vdd vss cocap_hv_pair
xloop_sense sense reference_input vss vss loop_tail vdd vss cocap_hv_pair
xloop_diode_1 loop_gate loop_gate loop_gate loop_diode_1 vss cocap_mirror
xloop_diode_2 loop_diode_1 loop_diode_1 loop_gate vss vss cocap_mirror
xsink_sense_2 sink_sense_1 sink_sense_1 loop_gate vss vss cocap_mirror
xsink_sense_1 sense sense loop_gate sink_sense_1 vss cocap_mirror
xsink_reference_1 reference_input reference_input loop_gate sink_reference_1 vss cocap_mirror
xsink_reference_2 sink_reference_1 sink_reference_1 loop_gate vss vss cocap_mirror
xpreset_sense sense reference rst rst_b vdd vss cocap_switch
xrf_p1 outm rf_p_1 vss cocap_rppd_segment
xrf_p2 rf_p_1 sense vss cocap_rppd_segment
xrf_m1 outp rf_m_1 vss cocap_rppd_segment
xrf_m2 rf_m_1 reference_input vss cocap_rppd_segment
.ends
