# Synthetic limits of a second configuration for tests/test_datasheet.py.
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.14
temp = 0

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.26
temp = 70

[[spec]]
name = "core_pd_current"
figure = "core_pd.i_pd_ua"
max = 5
unit = "uA"
about = "extracted core alone, PD high: supply current"
