* OTA input pair, common centroid

* A (inp, dp) and B (inm, dm) of 20 um / 1 um each, in four segments of
* 2 fingers by 5 um in one row as A B B A, with a dummy at each end.
.subckt cocap_hv_pair inp inm dp dm s vdd vss
xa1 dp inp s vdd sg13_hv_pmos w=10u l=1u ng=2
xb1 dm inm s vdd sg13_hv_pmos w=10u l=1u ng=2
xb2 dm inm s vdd sg13_hv_pmos w=10u l=1u ng=2
xa2 dp inp s vdd sg13_hv_pmos w=10u l=1u ng=2
xd1 vdd vdd vdd vdd sg13_hv_pmos w=10u l=1u ng=2
xd2 vdd vdd vdd vdd sg13_hv_pmos w=10u l=1u ng=2
.ends
