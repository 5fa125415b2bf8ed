set count(cocap_mirror) 2
set count(cocap_cmim_unit) 2
