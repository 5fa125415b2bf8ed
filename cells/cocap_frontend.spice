* cocap_frontend, written by cocap::size frontend -cm 1p -span 750f -vdd 3.3 -ibudget 200u, do not edit

.subckt cocap_frontend vdd vss drive sense outp outm rst trim4 trim3 trim2 trim1 trim0
xcore_mirror pbias bias_y pbias vdd vdd cocap_mirror_p
xcore_m1_1 bias_y vss bias_x vss vss cocap_mirror
xcore_m2 pbias pbias bias_y bias_x vss cocap_mirror
xcore_startup1 pbias pbias pbias startup vss cocap_mirror
xcore_startup2 startup startup startup bias_y vss cocap_mirror
xrb1 bias_x rb_1 vss cocap_rppd_segment
xrb2 rb_1 rb_2 vss cocap_rppd_segment
xrb3 rb_2 rb_3 vss cocap_rppd_segment
xrb4 rb_3 rb_4 vss cocap_rppd_segment
xrb5 rb_4 rb_5 vss cocap_rppd_segment
xrb6 rb_5 rb_6 vss cocap_rppd_segment
xrb7 rb_6 rb_7 vss cocap_rppd_segment
xrb8 rb_7 rb_8 vss cocap_rppd_segment
xrb9 rb_8 rb_9 vss cocap_rppd_segment
xrb10 rb_9 rb_10 vss cocap_rppd_segment
xrb11 rb_10 rb_11 vss cocap_rppd_segment
xrb12 rb_11 rb_12 vss cocap_rppd_segment
xrb13 rb_12 rb_13 vss cocap_rppd_segment
xrb14 rb_13 rb_14 vss cocap_rppd_segment
xrb15 rb_14 rb_15 vss cocap_rppd_segment
xrb16 rb_15 rb_16 vss cocap_rppd_segment
xrb17 rb_16 rb_17 vss cocap_rppd_segment
xrb18 rb_17 rb_18 vss cocap_rppd_segment
xrb19 rb_18 rb_19 vss cocap_rppd_segment
xrb20 rb_19 rb_20 vss cocap_rppd_segment
xrb21 rb_20 rb_21 vss cocap_rppd_segment
xrb22 rb_21 rb_22 vss cocap_rppd_segment
xrb23 rb_22 rb_23 vss cocap_rppd_segment
xrb24 rb_23 rb_24 vss cocap_rppd_segment
xrb25 rb_24 rb_25 vss cocap_rppd_segment
xrb26 rb_25 rb_26 vss cocap_rppd_segment
xrb27 rb_26 rb_27 vss cocap_rppd_segment
xrb28 rb_27 rb_28 vss cocap_rppd_segment
xrb29 rb_28 rb_29 vss cocap_rppd_segment
xrb30 rb_29 rb_30 vss cocap_rppd_segment
xrb31 rb_30 rb_31 vss cocap_rppd_segment
xrb32 rb_31 rb_32 vss cocap_rppd_segment
xrb33 rb_32 rb_33 vss cocap_rppd_segment
xrb34 rb_33 rb_34 vss cocap_rppd_segment
xrb35 rb_34 rb_35 vss cocap_rppd_segment
xrb36 rb_35 rb_36 vss cocap_rppd_segment
xrb37 rb_36 rb_37 vss cocap_rppd_segment
xrb38 rb_37 vss vss cocap_rppd_segment
xsource1 nbias preset_gate pbias vdd vdd cocap_mirror_p
xsource2 preset_gate preset_gate pbias vdd vdd cocap_mirror_p
xsource3 charging charging pbias vdd vdd cocap_mirror_p
xsource4 charging charging pbias vdd vdd cocap_mirror_p
xsource5 tail cmfb_tail_p pbias vdd vdd cocap_mirror_p
xsource6 cmfb_tail_m loop_tail pbias vdd vdd cocap_mirror_p
xsource7 outp outm pbias vdd vdd cocap_mirror_p
xsource8 outp outm pbias vdd vdd cocap_mirror_p
xsource9 outp outm pbias vdd vdd cocap_mirror_p
xcascode1 drive drive reference charging vdd cocap_mirror_p
xcascode2 drive drive reference charging vdd cocap_mirror_p
xnbias1 nbias nbias nbias vss vss cocap_mirror
xnbias2 nbias nbias nbias vss vss cocap_mirror
xrref1 reference rref_1 vss cocap_rppd_segment
xrref2 rref_1 rref_2 vss cocap_rppd_segment
xrref3 rref_2 rref_3 vss cocap_rppd_segment
xrref4 rref_3 rref_4 vss cocap_rppd_segment
xrref5 rref_4 rref_5 vss cocap_rppd_segment
xrref6 rref_5 rref_6 vss cocap_rppd_segment
xrref7 rref_6 rref_7 vss cocap_rppd_segment
xrref8 rref_7 reference_diode vss cocap_rppd_segment
xreference1 reference_diode reference_diode reference_diode vss vss cocap_mirror
xreference2 reference_diode reference_diode reference_diode vss vss cocap_mirror
xreference3 reference_diode reference_diode reference_diode vss vss cocap_mirror
xfollower_diode preset_gate preset_gate preset_gate reference vss cocap_mirror
xfollower vdd vdd preset_gate preset vss cocap_mirror
xfollower_bias1 preset preset reference_diode vss vss cocap_mirror
xfollower_bias2 preset preset reference_diode vss vss cocap_mirror
xpair1 sense reference_input first_p first_m tail vdd vss cocap_hv_pair
xpair2 sense reference_input first_p first_m tail vdd vss cocap_hv_pair
xload1 first_p first_m cmfb vss vss cocap_mirror
xload2 first_p first_m cmfb vss vss cocap_mirror
xcc_p1 first_p outp cocap_cmim_unit
xcc_m1 first_m outm cocap_cmim_unit
xcc_p2 first_p outp cocap_cmim_unit
xcc_m2 first_m outm cocap_cmim_unit
xcc_p3 first_p outp cocap_cmim_unit
xcc_m3 first_m outm cocap_cmim_unit
xcc_p4 first_p outp cocap_cmim_unit
xcc_m4 first_m outm cocap_cmim_unit
xcc_p5 first_p outp cocap_cmim_unit
xcc_m5 first_m outm cocap_cmim_unit
xcc_p6 first_p outp cocap_cmim_unit
xcc_m6 first_m outm cocap_cmim_unit
xcc_p7 first_p outp cocap_cmim_unit
xcc_m7 first_m outm cocap_cmim_unit
xcc_p8 first_p outp cocap_cmim_unit
xcc_m8 first_m outm cocap_cmim_unit
xcc_p9 first_p outp cocap_cmim_unit
xcc_m9 first_m outm cocap_cmim_unit
xcc_p10 first_p outp cocap_cmim_unit
xcc_m10 first_m outm cocap_cmim_unit
xcc_p11 first_p outp cocap_cmim_unit
xcc_m11 first_m outm cocap_cmim_unit
xcc_p12 first_p outp cocap_cmim_unit
xcc_m12 first_m outm cocap_cmim_unit
xcc_p13 first_p outp cocap_cmim_unit
xcc_m13 first_m outm cocap_cmim_unit
xcc_p14 first_p outp cocap_cmim_unit
xcc_m14 first_m outm cocap_cmim_unit
xcc_p15 first_p outp cocap_cmim_unit
xcc_m15 first_m outm cocap_cmim_unit
xcc_p16 first_p outp cocap_cmim_unit
xcc_m16 first_m outm cocap_cmim_unit
xcc_p17 first_p outp cocap_cmim_unit
xcc_m17 first_m outm cocap_cmim_unit
xcc_p18 first_p outp cocap_cmim_unit
xcc_m18 first_m outm cocap_cmim_unit
xcc_p19 first_p outp cocap_cmim_unit
xcc_m19 first_m outm cocap_cmim_unit
xcc_p20 first_p outp cocap_cmim_unit
xcc_m20 first_m outm cocap_cmim_unit
xcc_p21 first_p outp cocap_cmim_unit
xcc_m21 first_m outm cocap_cmim_unit
xcc_p22 first_p outp cocap_cmim_unit
xcc_m22 first_m outm cocap_cmim_unit
xcc_p23 first_p outp cocap_cmim_unit
xcc_m23 first_m outm cocap_cmim_unit
xcc_p24 first_p outp cocap_cmim_unit
xcc_m24 first_m outm cocap_cmim_unit
xcc_p25 first_p outp cocap_cmim_unit
xcc_m25 first_m outm cocap_cmim_unit
xcc_p26 first_p outp cocap_cmim_unit
xcc_m26 first_m outm cocap_cmim_unit
xcc_p27 first_p outp cocap_cmim_unit
xcc_m27 first_m outm cocap_cmim_unit
xcc_p28 first_p outp cocap_cmim_unit
xcc_m28 first_m outm cocap_cmim_unit
xcc_p29 first_p outp cocap_cmim_unit
xcc_m29 first_m outm cocap_cmim_unit
xcc_p30 first_p outp cocap_cmim_unit
xcc_m30 first_m outm cocap_cmim_unit
xcc_p31 first_p outp cocap_cmim_unit
xcc_m31 first_m outm cocap_cmim_unit
xcc_p32 first_p outp cocap_cmim_unit
xcc_m32 first_m outm cocap_cmim_unit
xcc_p33 first_p outp cocap_cmim_unit
xcc_m33 first_m outm cocap_cmim_unit
xcc_p34 first_p outp cocap_cmim_unit
xcc_m34 first_m outm cocap_cmim_unit
xcc_p35 first_p outp cocap_cmim_unit
xcc_m35 first_m outm cocap_cmim_unit
xcc_p36 first_p outp cocap_cmim_unit
xcc_m36 first_m outm cocap_cmim_unit
xcc_p37 first_p outp cocap_cmim_unit
xcc_m37 first_m outm cocap_cmim_unit
xcc_p38 first_p outp cocap_cmim_unit
xcc_m38 first_m outm cocap_cmim_unit
xcc_p39 first_p outp cocap_cmim_unit
xcc_m39 first_m outm cocap_cmim_unit
xcc_p40 first_p outp cocap_cmim_unit
xcc_m40 first_m outm cocap_cmim_unit
xcc_p41 first_p outp cocap_cmim_unit
xcc_m41 first_m outm cocap_cmim_unit
xcc_p42 first_p outp cocap_cmim_unit
xcc_m42 first_m outm cocap_cmim_unit
xcc_p43 first_p outp cocap_cmim_unit
xcc_m43 first_m outm cocap_cmim_unit
xcc_p44 first_p outp cocap_cmim_unit
xcc_m44 first_m outm cocap_cmim_unit
xcc_p45 first_p outp cocap_cmim_unit
xcc_m45 first_m outm cocap_cmim_unit
xcc_p46 first_p outp cocap_cmim_unit
xcc_m46 first_m outm cocap_cmim_unit
xcc_p47 first_p outp cocap_cmim_unit
xcc_m47 first_m outm cocap_cmim_unit
xcc_p48 first_p outp cocap_cmim_unit
xcc_m48 first_m outm cocap_cmim_unit
xcc_p49 first_p outp cocap_cmim_unit
xcc_m49 first_m outm cocap_cmim_unit
xcc_p50 first_p outp cocap_cmim_unit
xcc_m50 first_m outm cocap_cmim_unit
xcc_p51 first_p outp cocap_cmim_unit
xcc_m51 first_m outm cocap_cmim_unit
xcc_p52 first_p outp cocap_cmim_unit
xcc_m52 first_m outm cocap_cmim_unit
xcc_p53 first_p outp cocap_cmim_unit
xcc_m53 first_m outm cocap_cmim_unit
xcc_p54 first_p outp cocap_cmim_unit
xcc_m54 first_m outm cocap_cmim_unit
xcc_p55 first_p outp cocap_cmim_unit
xcc_m55 first_m outm cocap_cmim_unit
xcc_p56 first_p outp cocap_cmim_unit
xcc_m56 first_m outm cocap_cmim_unit
xcc_p57 first_p outp cocap_cmim_unit
xcc_m57 first_m outm cocap_cmim_unit
xdriver_p1 outp outp first_p vss vss cocap_mirror
xdriver_m1 outm outm first_m vss vss cocap_mirror
xdriver_p2 outp outp first_p vss vss cocap_mirror
xdriver_m2 outm outm first_m vss vss cocap_mirror
xdriver_p3 outp outp first_p vss vss cocap_mirror
xdriver_m3 outm outm first_m vss vss cocap_mirror
xdriver_p4 outp outp first_p vss vss cocap_mirror
xdriver_m4 outm outm first_m vss vss cocap_mirror
xcmfb_p outp reference cmfb vss cmfb_tail_p vdd vss cocap_hv_pair
xcmfb_m outm reference cmfb vss cmfb_tail_m vdd vss cocap_hv_pair
xcmfb_diode1 cmfb cmfb cmfb vss vss cocap_mirror
xcmfb_diode2 cmfb cmfb cmfb vss vss cocap_mirror
xloop_sense sense reference_input vss vss loop_tail vdd vss cocap_hv_pair
xloop_reference reference reference loop_gate loop_gate loop_tail vdd vss cocap_hv_pair
xloop_diode_1 loop_gate loop_gate loop_gate loop_diode_1 vss cocap_mirror
xloop_diode_2 loop_diode_1 loop_diode_1 loop_gate loop_diode_2 vss cocap_mirror
xloop_diode_3 loop_diode_2 loop_diode_2 loop_gate loop_diode_3 vss cocap_mirror
xloop_diode_4 loop_diode_3 loop_diode_3 loop_gate loop_diode_4 vss cocap_mirror
xloop_diode_5 loop_diode_4 loop_diode_4 loop_gate loop_diode_5 vss cocap_mirror
xloop_diode_6 loop_diode_5 loop_diode_5 loop_gate loop_diode_6 vss cocap_mirror
xloop_diode_7 loop_diode_6 loop_diode_6 loop_gate loop_diode_7 vss cocap_mirror
xloop_diode_8 loop_diode_7 loop_diode_7 loop_gate vss vss cocap_mirror
xloop_bleed loop_gate vss nbias vss vss cocap_mirror
xsink_sense_1 sense sense loop_gate sink_sense_1 vss cocap_mirror
xsink_sense_2 sink_sense_1 sink_sense_1 loop_gate sink_sense_2 vss cocap_mirror
xsink_sense_3 sink_sense_2 sink_sense_2 loop_gate sink_sense_3 vss cocap_mirror
xsink_sense_4 sink_sense_3 sink_sense_3 loop_gate sink_sense_4 vss cocap_mirror
xsink_sense_5 sink_sense_4 sink_sense_4 loop_gate sink_sense_5 vss cocap_mirror
xsink_sense_6 sink_sense_5 sink_sense_5 loop_gate sink_sense_6 vss cocap_mirror
xsink_sense_7 sink_sense_6 sink_sense_6 loop_gate sink_sense_7 vss cocap_mirror
xsink_sense_8 sink_sense_7 sink_sense_7 loop_gate vss vss cocap_mirror
xsink_reference_1 reference_input reference_input loop_gate sink_reference_1 vss cocap_mirror
xsink_reference_2 sink_reference_1 sink_reference_1 loop_gate sink_reference_2 vss cocap_mirror
xsink_reference_3 sink_reference_2 sink_reference_2 loop_gate sink_reference_3 vss cocap_mirror
xsink_reference_4 sink_reference_3 sink_reference_3 loop_gate sink_reference_4 vss cocap_mirror
xsink_reference_5 sink_reference_4 sink_reference_4 loop_gate sink_reference_5 vss cocap_mirror
xsink_reference_6 sink_reference_5 sink_reference_5 loop_gate sink_reference_6 vss cocap_mirror
xsink_reference_7 sink_reference_6 sink_reference_6 loop_gate sink_reference_7 vss cocap_mirror
xsink_reference_8 sink_reference_7 sink_reference_7 loop_gate vss vss cocap_mirror
xrf_p1 outm rf_p_1 vss cocap_rppd_segment
xrf_p2 rf_p_1 rf_p_2 vss cocap_rppd_segment
xrf_p3 rf_p_2 rf_p_3 vss cocap_rppd_segment
xrf_p4 rf_p_3 rf_p_4 vss cocap_rppd_segment
xrf_p5 rf_p_4 rf_p_5 vss cocap_rppd_segment
xrf_p6 rf_p_5 rf_p_6 vss cocap_rppd_segment
xrf_p7 rf_p_6 rf_p_7 vss cocap_rppd_segment
xrf_p8 rf_p_7 rf_p_8 vss cocap_rppd_segment
xrf_p9 rf_p_8 rf_p_9 vss cocap_rppd_segment
xrf_p10 rf_p_9 rf_p_10 vss cocap_rppd_segment
xrf_p11 rf_p_10 rf_p_11 vss cocap_rppd_segment
xrf_p12 rf_p_11 rf_p_12 vss cocap_rppd_segment
xrf_p13 rf_p_12 rf_p_13 vss cocap_rppd_segment
xrf_p14 rf_p_13 rf_p_14 vss cocap_rppd_segment
xrf_p15 rf_p_14 rf_p_15 vss cocap_rppd_segment
xrf_p16 rf_p_15 rf_p_16 vss cocap_rppd_segment
xrf_p17 rf_p_16 rf_p_17 vss cocap_rppd_segment
xrf_p18 rf_p_17 rf_p_18 vss cocap_rppd_segment
xrf_p19 rf_p_18 rf_p_19 vss cocap_rppd_segment
xrf_p20 rf_p_19 rf_p_20 vss cocap_rppd_segment
xrf_p21 rf_p_20 rf_p_21 vss cocap_rppd_segment
xrf_p22 rf_p_21 rf_p_22 vss cocap_rppd_segment
xrf_p23 rf_p_22 rf_p_23 vss cocap_rppd_segment
xrf_p24 rf_p_23 rf_p_24 vss cocap_rppd_segment
xrf_p25 rf_p_24 rf_p_25 vss cocap_rppd_segment
xrf_p26 rf_p_25 rf_p_26 vss cocap_rppd_segment
xrf_p27 rf_p_26 rf_p_27 vss cocap_rppd_segment
xrf_p28 rf_p_27 rf_p_28 vss cocap_rppd_segment
xrf_p29 rf_p_28 rf_p_29 vss cocap_rppd_segment
xrf_p30 rf_p_29 rf_p_30 vss cocap_rppd_segment
xrf_p31 rf_p_30 rf_p_31 vss cocap_rppd_segment
xrf_p32 rf_p_31 rf_p_32 vss cocap_rppd_segment
xrf_p33 rf_p_32 rf_p_33 vss cocap_rppd_segment
xrf_p34 rf_p_33 rf_p_34 vss cocap_rppd_segment
xrf_p35 rf_p_34 rf_p_35 vss cocap_rppd_segment
xrf_p36 rf_p_35 rf_p_36 vss cocap_rppd_segment
xrf_p37 rf_p_36 rf_p_37 vss cocap_rppd_segment
xrf_p38 rf_p_37 rf_p_38 vss cocap_rppd_segment
xrf_p39 rf_p_38 rf_p_39 vss cocap_rppd_segment
xrf_p40 rf_p_39 rf_p_40 vss cocap_rppd_segment
xrf_p41 rf_p_40 rf_p_41 vss cocap_rppd_segment
xrf_p42 rf_p_41 rf_p_42 vss cocap_rppd_segment
xrf_p43 rf_p_42 rf_p_43 vss cocap_rppd_segment
xrf_p44 rf_p_43 rf_p_44 vss cocap_rppd_segment
xrf_p45 rf_p_44 rf_p_45 vss cocap_rppd_segment
xrf_p46 rf_p_45 rf_p_46 vss cocap_rppd_segment
xrf_p47 rf_p_46 rf_p_47 vss cocap_rppd_segment
xrf_p48 rf_p_47 rf_p_48 vss cocap_rppd_segment
xrf_p49 rf_p_48 rf_p_49 vss cocap_rppd_segment
xrf_p50 rf_p_49 rf_p_50 vss cocap_rppd_segment
xrf_p51 rf_p_50 rf_p_51 vss cocap_rppd_segment
xrf_p52 rf_p_51 rf_p_52 vss cocap_rppd_segment
xrf_p53 rf_p_52 sense vss cocap_rppd_segment
xrf_m1 outp rf_m_1 vss cocap_rppd_segment
xrf_m2 rf_m_1 rf_m_2 vss cocap_rppd_segment
xrf_m3 rf_m_2 rf_m_3 vss cocap_rppd_segment
xrf_m4 rf_m_3 rf_m_4 vss cocap_rppd_segment
xrf_m5 rf_m_4 rf_m_5 vss cocap_rppd_segment
xrf_m6 rf_m_5 rf_m_6 vss cocap_rppd_segment
xrf_m7 rf_m_6 rf_m_7 vss cocap_rppd_segment
xrf_m8 rf_m_7 rf_m_8 vss cocap_rppd_segment
xrf_m9 rf_m_8 rf_m_9 vss cocap_rppd_segment
xrf_m10 rf_m_9 rf_m_10 vss cocap_rppd_segment
xrf_m11 rf_m_10 rf_m_11 vss cocap_rppd_segment
xrf_m12 rf_m_11 rf_m_12 vss cocap_rppd_segment
xrf_m13 rf_m_12 rf_m_13 vss cocap_rppd_segment
xrf_m14 rf_m_13 rf_m_14 vss cocap_rppd_segment
xrf_m15 rf_m_14 rf_m_15 vss cocap_rppd_segment
xrf_m16 rf_m_15 rf_m_16 vss cocap_rppd_segment
xrf_m17 rf_m_16 rf_m_17 vss cocap_rppd_segment
xrf_m18 rf_m_17 rf_m_18 vss cocap_rppd_segment
xrf_m19 rf_m_18 rf_m_19 vss cocap_rppd_segment
xrf_m20 rf_m_19 rf_m_20 vss cocap_rppd_segment
xrf_m21 rf_m_20 rf_m_21 vss cocap_rppd_segment
xrf_m22 rf_m_21 rf_m_22 vss cocap_rppd_segment
xrf_m23 rf_m_22 rf_m_23 vss cocap_rppd_segment
xrf_m24 rf_m_23 rf_m_24 vss cocap_rppd_segment
xrf_m25 rf_m_24 rf_m_25 vss cocap_rppd_segment
xrf_m26 rf_m_25 rf_m_26 vss cocap_rppd_segment
xrf_m27 rf_m_26 rf_m_27 vss cocap_rppd_segment
xrf_m28 rf_m_27 rf_m_28 vss cocap_rppd_segment
xrf_m29 rf_m_28 rf_m_29 vss cocap_rppd_segment
xrf_m30 rf_m_29 rf_m_30 vss cocap_rppd_segment
xrf_m31 rf_m_30 rf_m_31 vss cocap_rppd_segment
xrf_m32 rf_m_31 rf_m_32 vss cocap_rppd_segment
xrf_m33 rf_m_32 rf_m_33 vss cocap_rppd_segment
xrf_m34 rf_m_33 rf_m_34 vss cocap_rppd_segment
xrf_m35 rf_m_34 rf_m_35 vss cocap_rppd_segment
xrf_m36 rf_m_35 rf_m_36 vss cocap_rppd_segment
xrf_m37 rf_m_36 rf_m_37 vss cocap_rppd_segment
xrf_m38 rf_m_37 rf_m_38 vss cocap_rppd_segment
xrf_m39 rf_m_38 rf_m_39 vss cocap_rppd_segment
xrf_m40 rf_m_39 rf_m_40 vss cocap_rppd_segment
xrf_m41 rf_m_40 rf_m_41 vss cocap_rppd_segment
xrf_m42 rf_m_41 rf_m_42 vss cocap_rppd_segment
xrf_m43 rf_m_42 rf_m_43 vss cocap_rppd_segment
xrf_m44 rf_m_43 rf_m_44 vss cocap_rppd_segment
xrf_m45 rf_m_44 rf_m_45 vss cocap_rppd_segment
xrf_m46 rf_m_45 rf_m_46 vss cocap_rppd_segment
xrf_m47 rf_m_46 rf_m_47 vss cocap_rppd_segment
xrf_m48 rf_m_47 rf_m_48 vss cocap_rppd_segment
xrf_m49 rf_m_48 rf_m_49 vss cocap_rppd_segment
xrf_m50 rf_m_49 rf_m_50 vss cocap_rppd_segment
xrf_m51 rf_m_50 rf_m_51 vss cocap_rppd_segment
xrf_m52 rf_m_51 rf_m_52 vss cocap_rppd_segment
xrf_m53 rf_m_52 reference_input vss cocap_rppd_segment
xcd_p1 sense outm cocap_cmim_unit
xcd_m1 reference_input outp cocap_cmim_unit
xcd_p2 sense outm cocap_cmim_unit
xcd_m2 reference_input outp cocap_cmim_unit
xcd_p3 sense outm cocap_cmim_unit
xcd_m3 reference_input outp cocap_cmim_unit
xcd_p4 sense outm cocap_cmim_unit
xcd_m4 reference_input outp cocap_cmim_unit
xcd_p5 sense outm cocap_cmim_unit
xcd_m5 reference_input outp cocap_cmim_unit
xcd_p6 sense outm cocap_cmim_unit
xcd_m6 reference_input outp cocap_cmim_unit
xcd_p7 sense outm cocap_cmim_unit
xcd_m7 reference_input outp cocap_cmim_unit
xcd_p8 sense outm cocap_cmim_unit
xcd_m8 reference_input outp cocap_cmim_unit
xcd_p9 sense outm cocap_cmim_unit
xcd_m9 reference_input outp cocap_cmim_unit
xcd_p10 sense outm cocap_cmim_unit
xcd_m10 reference_input outp cocap_cmim_unit
xcd_p11 sense outm cocap_cmim_unit
xcd_m11 reference_input outp cocap_cmim_unit
xcd_p12 sense outm cocap_cmim_unit
xcd_m12 reference_input outp cocap_cmim_unit
xcd_p13 sense outm cocap_cmim_unit
xcd_m13 reference_input outp cocap_cmim_unit
xcd_p14 sense outm cocap_cmim_unit
xcd_m14 reference_input outp cocap_cmim_unit
xcd_p15 sense outm cocap_cmim_unit
xcd_m15 reference_input outp cocap_cmim_unit
xcd_p16 sense outm cocap_cmim_unit
xcd_m16 reference_input outp cocap_cmim_unit
xcd_p17 sense outm cocap_cmim_unit
xcd_m17 reference_input outp cocap_cmim_unit
xcd_p18 sense outm cocap_cmim_unit
xcd_m18 reference_input outp cocap_cmim_unit
xcd_p19 sense outm cocap_cmim_unit
xcd_m19 reference_input outp cocap_cmim_unit
xcd_p20 sense outm cocap_cmim_unit
xcd_m20 reference_input outp cocap_cmim_unit
xcd_p21 sense outm cocap_cmim_unit
xcd_m21 reference_input outp cocap_cmim_unit
xcd_p22 sense outm cocap_cmim_unit
xcd_m22 reference_input outp cocap_cmim_unit
xcd_p23 sense outm cocap_cmim_unit
xcd_m23 reference_input outp cocap_cmim_unit
xcd_p24 sense outm cocap_cmim_unit
xcd_m24 reference_input outp cocap_cmim_unit
xcd_p25 sense outm cocap_cmim_unit
xcd_m25 reference_input outp cocap_cmim_unit
xcd_p26 sense outm cocap_cmim_unit
xcd_m26 reference_input outp cocap_cmim_unit
xcd_p27 sense outm cocap_cmim_unit
xcd_m27 reference_input outp cocap_cmim_unit
xcd_p28 sense outm cocap_cmim_unit
xcd_m28 reference_input outp cocap_cmim_unit
xcd_p29 sense outm cocap_cmim_unit
xcd_m29 reference_input outp cocap_cmim_unit
xcd_p30 sense outm cocap_cmim_unit
xcd_m30 reference_input outp cocap_cmim_unit
xcd_p31 sense outm cocap_cmim_unit
xcd_m31 reference_input outp cocap_cmim_unit
xcd_p32 sense outm cocap_cmim_unit
xcd_m32 reference_input outp cocap_cmim_unit
xcl1 drive vss cocap_cmim_large
xcl2 drive vss cocap_cmim_large
xcl3 drive vss cocap_cmim_large
xcl4 drive vss cocap_cmim_large
xcl5 drive vss cocap_cmim_large
xcl6 drive vss cocap_cmim_large
xcl7 drive vss cocap_cmim_large
xcl8 drive vss cocap_cmim_large
xcl9 drive vss cocap_cmim_large
xcl10 drive vss cocap_cmim_large
xcl11 drive vss cocap_cmim_large
xcl12 drive vss cocap_cmim_large
xcl13 drive vss cocap_cmim_large
xcr1 reference_input drive cocap_cmim_unit
xcr2 reference_input drive cocap_cmim_unit
xcr3 reference_input drive cocap_cmim_unit
xcr4 reference_input drive cocap_cmim_unit
xcr5 reference_input drive cocap_cmim_unit
xcr6 reference_input drive cocap_cmim_unit
xcr7 reference_input drive cocap_cmim_unit
xcr8 reference_input drive cocap_cmim_unit
xcr9 reference_input drive cocap_cmim_unit
xcr10 reference_input drive cocap_cmim_unit
xcr11 reference_input drive cocap_cmim_unit
xcr12 reference_input drive cocap_cmim_unit
xcr13 reference_input drive cocap_cmim_unit
xcr14 reference_input drive cocap_cmim_unit
xcr15 reference_input drive cocap_cmim_unit
xcr16 reference_input drive cocap_cmim_unit
xcr17 reference_input drive cocap_cmim_unit
xcr18 reference_input drive cocap_cmim_unit
xcr19 reference_input drive cocap_cmim_unit
xcr20 reference_input drive cocap_cmim_unit
xcr21 reference_input drive cocap_cmim_unit
xcr22 reference_input drive cocap_cmim_unit
xcr23 reference_input drive cocap_cmim_unit
xcr24 reference_input drive cocap_cmim_unit
xcr25 reference_input drive cocap_cmim_unit
xcr26 reference_input drive cocap_cmim_unit
xcr27 reference_input drive cocap_cmim_unit
xcr28 reference_input drive cocap_cmim_unit
xcr29 reference_input drive cocap_cmim_unit
xcr30 reference_input drive cocap_cmim_unit
xcr_half1 reference_input cr_half cocap_cmim_unit
xcr_half2 cr_half drive cocap_cmim_unit
xcr_half_reset cr_half vss rst rst_b vdd vss cocap_switch
xbank0_1 reference_input bank0 cocap_cmim_unit
xbank0_set drive bank0 trim0 trim0_b vdd vss cocap_switch
xbank0_clear bank0 vss trim0_b trim0 vdd vss cocap_switch
xbank1_1 reference_input bank1 cocap_cmim_unit
xbank1_2 reference_input bank1 cocap_cmim_unit
xbank1_set drive bank1 trim1 trim1_b vdd vss cocap_switch
xbank1_clear bank1 vss trim1_b trim1 vdd vss cocap_switch
xbank2_1 reference_input bank2 cocap_cmim_unit
xbank2_2 reference_input bank2 cocap_cmim_unit
xbank2_3 reference_input bank2 cocap_cmim_unit
xbank2_4 reference_input bank2 cocap_cmim_unit
xbank2_set drive bank2 trim2 trim2_b vdd vss cocap_switch
xbank2_clear bank2 vss trim2_b trim2 vdd vss cocap_switch
xbank3_1 reference_input bank3 cocap_cmim_unit
xbank3_2 reference_input bank3 cocap_cmim_unit
xbank3_3 reference_input bank3 cocap_cmim_unit
xbank3_4 reference_input bank3 cocap_cmim_unit
xbank3_5 reference_input bank3 cocap_cmim_unit
xbank3_6 reference_input bank3 cocap_cmim_unit
xbank3_7 reference_input bank3 cocap_cmim_unit
xbank3_8 reference_input bank3 cocap_cmim_unit
xbank3_set drive bank3 trim3 trim3_b vdd vss cocap_switch
xbank3_clear bank3 vss trim3_b trim3 vdd vss cocap_switch
xbank4_1 reference_input bank4 cocap_cmim_unit
xbank4_2 reference_input bank4 cocap_cmim_unit
xbank4_3 reference_input bank4 cocap_cmim_unit
xbank4_4 reference_input bank4 cocap_cmim_unit
xbank4_5 reference_input bank4 cocap_cmim_unit
xbank4_6 reference_input bank4 cocap_cmim_unit
xbank4_7 reference_input bank4 cocap_cmim_unit
xbank4_8 reference_input bank4 cocap_cmim_unit
xbank4_9 reference_input bank4 cocap_cmim_unit
xbank4_10 reference_input bank4 cocap_cmim_unit
xbank4_11 reference_input bank4 cocap_cmim_unit
xbank4_12 reference_input bank4 cocap_cmim_unit
xbank4_13 reference_input bank4 cocap_cmim_unit
xbank4_14 reference_input bank4 cocap_cmim_unit
xbank4_15 reference_input bank4 cocap_cmim_unit
xbank4_16 reference_input bank4 cocap_cmim_unit
xbank4_set drive bank4 trim4 trim4_b vdd vss cocap_switch
xbank4_clear bank4 vss trim4_b trim4 vdd vss cocap_switch
xreset_drive drive vss rst rst_b vdd vss cocap_switch
xreset_output outp outm rst rst_b vdd vss cocap_switch
xreset_first first_p first_m rst rst_b vdd vss cocap_switch
xpreset_sense sense preset rst rst_b vdd vss cocap_switch
xpreset_reference reference_input preset rst rst_b vdd vss cocap_switch
xinvert_rst_n rst_b rst_b rst vss vss cocap_mirror
xinvert_rst_p rst_b rst_b rst vdd vdd cocap_mirror_p
xinvert_trim0_n trim0_b trim0_b trim0 vss vss cocap_mirror
xinvert_trim0_p trim0_b trim0_b trim0 vdd vdd cocap_mirror_p
xinvert_trim1_n trim1_b trim1_b trim1 vss vss cocap_mirror
xinvert_trim1_p trim1_b trim1_b trim1 vdd vdd cocap_mirror_p
xinvert_trim2_n trim2_b trim2_b trim2 vss vss cocap_mirror
xinvert_trim2_p trim2_b trim2_b trim2 vdd vdd cocap_mirror_p
xinvert_trim3_n trim3_b trim3_b trim3 vss vss cocap_mirror
xinvert_trim3_p trim3_b trim3_b trim3 vdd vdd cocap_mirror_p
xinvert_trim4_n trim4_b trim4_b trim4 vss vss cocap_mirror
xinvert_trim4_p trim4_b trim4_b trim4 vdd vdd cocap_mirror_p
.ends
