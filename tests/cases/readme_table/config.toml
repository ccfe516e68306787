# A small configuration for tests/test_readme_table.py: the limits below and one transistor bench.
include = "tests/cases/readme_table/limits.toml"
name = "rt_case"

[[bench]]
name = "blk"
command = "true"
cell = ["c1"]
