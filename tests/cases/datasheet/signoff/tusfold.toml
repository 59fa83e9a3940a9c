# Synthetic configuration for tests/test_datasheet.py: the locked rows come from the included file, one row is
# the project's own.
include = "signoff/tusfold.limits.toml"

[[spec]]
name = "pattern_rms_40"
figure = "zcnom.pattern_rms_lsb_40"
max = 0.2
unit = "LSB"
about = "front end without mismatch, MODE=1: rms of the crossing pattern"

[[spec]]
name = "wake_time_off_10"
figure = "wake10off.t_wake_ns"
max = 500
unit = "ns"
about = "transistors, MODE=0 at 10 MS/s, the IBIAS source off in power-down: wake at the worst release phase"
