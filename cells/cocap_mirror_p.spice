* hv pmos mirror unit, dummy A B B A dummy

.subckt cocap_mirror_p da db g s vdd
xa1 da g s vdd sg13_hv_pmos w=2u l=2u ng=1
xa2 da g s vdd sg13_hv_pmos w=2u l=2u ng=1
xb1 db g s vdd sg13_hv_pmos w=2u l=2u ng=1
xb2 db g s vdd sg13_hv_pmos w=2u l=2u ng=1
xd1 vdd vdd vdd vdd sg13_hv_pmos w=2u l=2u ng=1
xd2 vdd vdd vdd vdd sg13_hv_pmos w=2u l=2u ng=1
.ends
