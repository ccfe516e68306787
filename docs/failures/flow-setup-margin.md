# A larger setup margin in the flow's repair ended with a negative slack

**Seen:** flow/run.sh with SETUP_SLACK_MARGIN = 60 in place of 20 (flow/config.mk, everything
else as committed; a copy of the project, 2026-12-19): the routed logic timed -3.7 ps of setup
slack at the slow corner (the path from sgn into lock_detect's lock register), against +23.3 ps
with the margin of 20 (flow/run.sh and `signoff sim signoff/oscsampclk.toml flow`, both the same
figures to the last digit). Hold, the fast corner and the router's count were clean in both.

**Cause:** the repairs before routing judge the wires by their placement and global-route
estimates; the slack that counts is the one timed on the parasitics extracted from the routed
wires (flow/sta.tcl). The path from sgn has 2 ns less its 85 ps (the logic acts on the falling
edge of the cycle in which the detector decides: docs/failures/flow-rvt-half-cycle.md), and at
the slow corner it is within a few tens of ps of that, so where the repair put its buffers moved
the final slack by more than the margin asked for.

**Fix:** the margin stays at 20 ps, whose run ends at +23.3 ps; the flow gives the same figures
run after run with the same inputs and thread count (NUM_CORES 2, flow/run.sh), so the margin is
the one measured. The path is the logic's critical one: an RTL change that lengthens it needs
the flow run again, and the way to more margin is in the RTL (the lock statistics could take
the integral code one edge later), not in the flow's settings.
