# Sigmas of the column mismatch record's test case

[sigma]
unit_cell = 0
unit_common = 0
mirror_ratio = 0.01
reference = 0
comparator_offset_v = 0.001
