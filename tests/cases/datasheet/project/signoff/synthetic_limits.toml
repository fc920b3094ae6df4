# Synthetic test input of tests/test_datasheet.py, written by tests/cases/datasheet/make_cases.py: a few rows shaped like the project's.
kind = "models"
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
name = "gain"
about = "Conversion gain"
figure = "mixer.gain_db"
min = 18
unit = "dB"

[[spec]]
name = "hr3"
about = "HR3"
figure = "mixer.hr3_db"
min = 35
unit = "dB"

[[spec]]
name = "hr5"
about = "HR5"
figure = "mixer.hr5_db"
min = 35
unit = "dB"

[[spec]]
name = "hr3_mismatch"
about = "HR3 under mismatch"
figure = "hr_mismatch.hr3_db"
min = 32
unit = "dB"
samples = 4

[[spec]]
name = "power"
about = "Supply power at typical"
figure = "mixer.power_mw"
max = 5
unit = "mW"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "nf"
about = "DSB noise figure"
figure = "noise.nf_db"
max = 12
unit = "dB"

[[spec]]
name = "model_gain"
about = "Model gain against the transistors"
figure = "model.gain_error_db"
max = 1
unit = "dB"

[[spec]]
name = "logic_bench"
about = "Sequencer bench mismatches"
figure = "seq_sim.failures"
max = 0
corners = ["tt"]
reason = "no analog corner"

[[spec]]
name = "hr3_mismatch_40"
about = "HR3 of 40 dB under mismatch"
figure = "hr_mismatch.hr3_db"
min = 40
unit = "dB"
samples = 4
stretch = true
