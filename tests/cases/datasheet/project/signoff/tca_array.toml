# Synthetic test input of tests/test_datasheet.py, written by tests/cases/datasheet/make_cases.py.
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -20
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = -20
res = "bcs"
cap = "bcs"

[[spec]]
name = "hr3_mismatch_array"
about = "HR3 of the array"
figure = "array.hr3_db"
min = 32
unit = "dB"
samples = 4
