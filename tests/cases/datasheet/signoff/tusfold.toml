# Synthetic configuration for tests/test_datasheet.py: the locked rows come from the included file, one row is
# the project's own.
include = "signoff/tusfold.limits.toml"

[[spec]]
name = "pattern_rms_40"
figure = "zcnom.pattern_rms_lsb_40"
max = 0.2
unit = "LSB"
about = "front end without mismatch, MODE=1: rms of the crossing pattern"
