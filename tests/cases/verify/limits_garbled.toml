kind = "analog"
[[corner]
name = "mos_tt"
