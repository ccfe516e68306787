# A small configuration for tests/test_datasheet.py: the limits below, a transistor bench blk, a
# model bench model and a logic bench logic with no_corners; no bench flow.
include = "tests/cases/datasheet/limits.toml"
name = "ds_case"

[[bench]]
name = "blk"
command = "true"
cell = ["c1"]

[[bench]]
name = "model"
command = "true"
cell = ["c1"]

[[bench]]
name = "logic"
command = "true"
no_corners = "one run covers every corner itself"
