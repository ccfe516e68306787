# A small configuration for tests/test_wires2x.py: the limits below, a corner-bearing bench blk,
# a bench other that gives no figure at 2x, a bench lg with no_corners, and no bench flow.
include = "tests/cases/wires2x/limits.toml"
name = "wires2x_case"

[[bench]]
name = "blk"
command = "true"

[[bench]]
name = "other"
command = "true"

[[bench]]
name = "lg"
command = "true"
no_corners = "one run covers every corner itself"
