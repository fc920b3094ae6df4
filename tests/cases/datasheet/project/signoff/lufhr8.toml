# Synthetic test input of tests/test_datasheet.py, written by tests/cases/datasheet/make_cases.py.
include = "signoff/synthetic_limits.toml"

[[spec]]
name = "cb_pole"
about = "Baseband pole"
figure = "cbuf.pole_mhz"
min = 31
max = 53
unit = "MHz"
