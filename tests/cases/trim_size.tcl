set size(cm) 1e-12
set size(span) 7.5e-13
set size(large_count) 13
set size(fixed_units) 31
set size(bank_units) 31
set size(bits) 5
set size(stray) 3.5e-13
