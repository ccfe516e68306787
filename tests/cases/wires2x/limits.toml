# The rows of tests/test_wires2x.py: each kind of limit once.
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

# a max row, two values a corner (two temperatures)
[[spec]]
name = "low"
figure = "blk.f_low_ghz"
max = 3.0
unit = "GHz"

# a min row
[[spec]]
name = "high"
figure = "blk.f_high_ghz"
min = 5.0
unit = "GHz"

# a min+max row
[[spec]]
name = "spread"
figure = "blk.dev_pct"
min = -20.0
max = 20.0
unit = "%"

# a count with a limit of 0
[[spec]]
name = "wrong"
figure = "blk.wrong"
max = 0
unit = ""

# a stretch row
[[spec]]
name = "dream"
figure = "blk.dream_ps"
max = 1.0
unit = "ps"
stretch = true

# a row that gives no figure at 2x
[[spec]]
name = "crashy"
figure = "other.x_mv"
min = 1.0
unit = "mV"

# a row judged at tt only
[[spec]]
name = "power"
figure = "blk.power_mw"
max = 10.0
unit = "mW"
corners = ["tt"]
reason = "set at the typical corner"

# a row of a bench with no_corners, and one of no bench
[[spec]]
name = "fails"
figure = "lg.failures"
max = 0
unit = ""
corners = ["tt"]
reason = "the bench covers every corner itself"

[[spec]]
name = "slack"
figure = "flow.slack_ns"
min = 0.0
unit = "ns"
corners = ["tt"]
reason = "the flow times its own corners"
