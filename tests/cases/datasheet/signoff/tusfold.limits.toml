# Synthetic limits for tests/test_datasheet.py (not the project's): three corners, a max and a min row with the
# worst at each end and in the middle, a row with mismatch samples, a stretch row and two rows with no figure.
kind = "models"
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
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.26
temp = 70
res = "bcs"
cap = "bcs"

[[spec]]
name = "err40"
figure = "dc40.worst_err_lsb"
max = 1.5
unit = "LSB"
about = "transistors, MODE=1: worst |code - ideal code|"

[[spec]]
name = "err10"
figure = "dc10.worst_err_lsb"
max = 1.5
unit = "LSB"
about = "transistors, MODE=0: worst |code - ideal code|"

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 40
unit = "dB"
about = "model, 40 MS/s: SNDR"

[[spec]]
name = "enob"
figure = "model.enob_bits"
min = 6
unit = "bits"
about = "model, 40 MS/s: effective bits"

[[spec]]
name = "zc_sigma"
figure = "zc.sigma_lsb"
max = 0.3
unit = "LSB"
about = "extracted core with mismatch: sigma of the crossings"
samples = 3
corners = ["tt"]
reason = "matching is held at the typical corner"

[[spec]]
name = "sndr_stretch"
figure = "model.sndr_db"
min = 42
unit = "dB"
about = "stretch: model SNDR at least 42 dB"
stretch = true

[[spec]]
name = "model_agree_40"
figure = "dc40.model_diff_lsb"
max = 1
unit = "LSB"
about = "worst |model code - transistor code|"

[[spec]]
name = "wake_time"
figure = "wake.t_wake_ns"
max = 500
unit = "ns"
about = "extracted core, 40 MS/s: wake-up time"
