# The rows of tests/test_datasheet.py: a max row and a min row with two values a corner (two
# temperatures), in both orders; a model row and a model jitter row; a logic row; a stretch row;
# a flow row in the run's table with no figure, and a flow row that the run's table does not have.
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
at = { temp = [-40, 105] }
about = "lowest frequency (transistors)"

[[spec]]
name = "high"
figure = "blk.f_high_ghz"
min = 5.0
unit = "GHz"
at = { temp = [-40, 105] }
about = "highest frequency (transistors)"

[[spec]]
name = "jitter_lownoise"
figure = "model.jitter_lownoise_ps"
max = 5.0
unit = "ps"
about = "integrated jitter, low-noise mode (model, estimate)"

[[spec]]
name = "lock_time"
figure = "model.lock_us"
max = 4.0
unit = "us"
about = "time to lock (model)"

[[spec]]
name = "power_lownoise"
figure = "model.power_lownoise_mw"
max = 20.0
unit = "mW"
corners = ["tt"]
reason = "the specification sets power at the typical corner"
about = "power in low-noise mode (transistors and model)"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
unit = ""
corners = ["tt"]
reason = "the logic bench simulates every corner itself"
about = "failed checks of the logic bench"

[[spec]]
name = "dream"
figure = "blk.dream_ps"
max = 1.0
unit = "ps"
stretch = true
about = "a stretch row (transistors)"

[[spec]]
name = "flow_period"
figure = "flow.period_ns"
max = 4.0
unit = "ns"
corners = ["tt"]
reason = "the flow has no analog corner"
about = "clock period of the flow"

[[spec]]
name = "route_violations"
figure = "flow.route_violations"
max = 0
unit = ""
corners = ["tt"]
reason = "the flow has no analog corner"
about = "violations of the router"
