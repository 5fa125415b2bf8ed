* Bipolars with a substrate node, with an area and with neither

.subckt stress_bipolar c b e s
q1 c b e s stress_npn
q2 c b e stress_npn 2
q3 c b e stress_npn area=2
.ends
