* hv nmos mirror unit, dummy A B B A dummy

.subckt cocap_mirror da db g s vss
xa1 da g s vss sg13_hv_nmos w=2u l=2u ng=1
xa2 da g s vss sg13_hv_nmos w=2u l=2u ng=1
xb1 db g s vss sg13_hv_nmos w=2u l=2u ng=1
xb2 db g s vss sg13_hv_nmos w=2u l=2u ng=1
xd1 vss vss vss vss sg13_hv_nmos w=2u l=2u ng=1
xd2 vss vss vss vss sg13_hv_nmos w=2u l=2u ng=1
.ends
