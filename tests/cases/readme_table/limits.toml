# The rows of tests/test_readme_table.py: a max row, a min row, a two-sided row whose worst lies at
# the upper limit at one corner and at the lower one at the other (unequal values in both orders),
# a row whose limit is 0, and a row that the run gave no value.
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = { cwire = 0.15e-15 }

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 105
params = { cwire = 0.15e-15 }

[[spec]]
name = "low"
figure = "blk.f_low_ghz"
max = 3.0
unit = "GHz"
about = "lowest frequency (transistors)"

[[spec]]
name = "high"
figure = "blk.f_high_ghz"
min = 5.0
unit = "GHz"
about = "highest frequency (transistors)"

[[spec]]
name = "duty"
figure = "blk.duty_pct"
min = 45.0
max = 55.0
unit = "%"
about = "duty cycle (transistors)"

[[spec]]
name = "misses"
figure = "blk.misses"
max = 0.0
about = "cases missed (transistors)"

[[spec]]
name = "late"
figure = "blk.late_ns"
max = 4.0
unit = "ns"
about = "a row with no value (transistors)"
