# Synthetic configuration of the core for tests/test_datasheet.py.
include = "signoff/tusfold_core.limits.toml"
